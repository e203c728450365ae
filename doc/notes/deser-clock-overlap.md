# deser: shift register lost bits at ss

With transmission-gate flops on a two-inverter local clock, the deser bench was error-free at tt and ff but showed 23 errors in 148 bits at ss once the estimated wire loads were added to the clock nets. The second inverter drove the clock gates of six flops and rose about 145 ps after the first had fallen. During that overlap the pMOS of both the master and the slave gates conducted, so each stage passed the new output of the stage before it in the same edge (s0 was right, s1 to s3 were not).

The flops are now C2MOS, which can only pull one way in either overlap state, and the local clock is a buffer of three inverters with 1.5/3 um drivers, so the two phases are about 70 ps apart with sharp edges. The same bench is error-free at ss, tt and ff (148 bits each).

While this was traced, the word clock from wclk was found to rise in about 420 ps (10 to 90 %) into 110 fF at ss. The load gate then no longer takes wck directly. Two flops retime it on ck inside each deser, so the gate inputs change only just after ck rises, and the wclk driver was widened to 3/6 um.

The C2MOS flops were later replaced by pass-gate flops on matched clocks, because their stacked nodes overstressed the thin oxide (note "deser and wclk: thin-oxide overstress at internal nodes", section 3).
