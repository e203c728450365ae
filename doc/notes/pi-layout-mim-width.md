# PI layout: MIM capacitors narrower than the kit allows

Four gate capacitors of the interpolator (C0q, C0i, Cfq and Cfi) were given as cap_cmim w=1u l=2u. The kit's cmim PCell draws no MIM narrower than its Wmin of 1.14 um, so the drawn cell could not carry them as written. They are now 1.15 um square (note PI: code decode retuned to the drawn wiring), which the PCell draws as given.

LVS compares a MIM by its area, and the cap_cmim model adds only 40 aF per metre of perimeter, so the layout script draws them 1.14 um by 1.755 um (2.0007 um2, 0.04% over the schematic's area). Every capacitor taller than 13.5 um is reshaped to that height on the same rule, and the summing capacitor is drawn as two halves of 16 um by 8 um, as the schematic gives them. A capacitor of the schematic that is resized later keeps this treatment, so the schematic may keep its round sizes.
