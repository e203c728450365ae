# PI: weight switch overlap

The first decode drove each switch pair from two inverters with a fast rise and a slow fall, so that a unit would be taken up before it was let go. At the slow corner the extra inverter in one path delayed the rising gate by about 70 ps, while the falling gate crossed the switch threshold (0.9 V with the source at 0.38 V) within its first 40 ps. At 47 to 48 the 16-unit source lost its path, its drain fell to 0.14 V, and the next output edge came 30 ps early.

Each gate now swings between VDD/3 and VDD through an rppd divider, with the same time constant for rise and fall. The two gates of a pair cross near 0.8 V, where both switches still conduct, so the unit source keeps its drain voltage through the change. The sign switch dividers set 0.55 VDD instead, which raises the crossing point of the sign gates to about 0.93 V. An empty bus still follows them down by about 0.1 V while they cross (tt), and the keep units pull it back.

The weight dividers were later raised to a 0.55 VDD low level too, with the same Thevenin resistance, because at VDD/3 a carry that moves all 31 units let the unit sources' drains fall to 0.22 V and the total current dip by about a fifth (note PI: code retiming bank, section 3).
