# PI: idle bus recovery

At codes 0, 32, 64 and 96 one interpolator bus carries no weight current. Its tail cascode then turned off, and the bus, the unselected sign node and the sign switch capacitance floated up to about 1.0 V. The next code sent one 41 uA unit onto that bus, which needed about 1 ns to pull it back to 0.5 V, so codes 1, 33, 65 and 97 reached their phase several periods late.

One unit source is now tied to the emitter of every tail cascode. The idle nodes stay near their working voltage, and the four equal units cancel at the summing node.
