# PI: I sign glitch from code bit skew

The I sign is s1 xor s0, and at the 63 to 64 and 127 to 0 boundaries both bits change. With 20 ps of skew between them the xor made a pulse, and the first version built it from the pins and from inverted copies that lagged by up to 130 ps. At 127 to 0 the I sign reversed for about 150 ps, and one output period shrank by 100 ps.

The xor now has its own pin filters and inverters, and an rppd and cap_cmim filter (about 280 ps) sits between the xor and the sign drivers, so a 20 ps pulse stays well below threshold. A real I sign change then reaches the switch gates about 700 ps after the pins.

That delay would leave the fixed unit on the wrong I sign when the code steps down across 32 to 31 or 96 to 95. The fixed unit therefore follows s1 xor x, where x is the filtered I sign, instead of s0. Both equal s0 once settled, but the fixed unit now moves with the I sign at the I boundaries and with s1 at the Q boundaries, in both directions. Its gates cross within 10 ps of the sign gates at the typical corner.
