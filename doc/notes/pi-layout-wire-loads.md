# PI layout: estimated wire loads in the LVS reference

The schematic carried eight cparasitic elements as estimated wire loads (10 fF on each summing node and input, 15 fF on each output). The sign-off LVS refuses a schematic with ideal elements, because no layout can draw them, so the first LVS of the drawn interpolator failed before any comparison.

The Wiring section of cells/pi.sp was deleted. The extracted netlist now carries the real wiring, which is larger than the estimate on the summing nodes and close to it elsewhere (see the note on wiring capacitance on the code path). The lane and the block benches of the slice still simulate the schematic until the layout key of pi is set in the slice configuration, so until then they run without those 90 fF.
