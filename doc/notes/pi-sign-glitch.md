# PI: I sign glitch from code bit skew

The I sign is s1 xor s0, and at the 63 to 64 and 127 to 0 boundaries both bits change. With 20 ps of skew between them the xor made a pulse, and the first version built it from the pins and from inverted copies that lagged by up to 130 ps. At 127 to 0 the I sign reversed for about 150 ps, and one output period shrank by 100 ps.

The xor now takes s1 and s0 from the pins and their complements from one inverter each, and an rppd and cap_cmim filter (about 250 ps, estimated) sits between the xor and the sign drivers. A 20 ps pulse stays well below threshold. A real I sign change then arrives about 170 ps after the weights. Stepping up across 31 to 32 or 95 to 96, the I bus is already empty by then. Stepping down across those boundaries, the fixed unit sits on the wrong I sign for that time, a case that the skew run does not cover.
