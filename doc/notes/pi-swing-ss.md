# PI: output swing at the slow corner

The output swing was 262 mV single-ended at the typical corner but 183 mV at the slow corner (2.375 V, 105 C), below the 250 mV of the CML clock level. The interpolator power fell from 13.1 to 9.8 mW between the two corners, so the npn mirror currents drop with temperature and with the wcs rppd. The restoring stage then no longer limits the filtered summing node fully.

This is still open. The likely fix is to match the emitter current densities in the npn mirrors, so that the degeneration alone sets the ratios, and to add gain before the followers, but neither has been simulated yet.
