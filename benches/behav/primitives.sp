* ============================================================================
* benches/behav/primitives.sp : behavioural building blocks for stand-ins
* ============================================================================
* States are normalised to about +-1 V against vss. Every block here is a
* bench model, never a cell.

* ----------------------------------------------------------------------------
* Limiting stage with one pole
* ----------------------------------------------------------------------------
.subckt bh_stage inp inn x vss scale=0.1 tau=10p offset=0
Bx vss x I = tanh((v(inp,inn) + {offset}) / {scale}) / 1000
Rx x vss 1000
Cx x vss {tau / 1000}
.ends

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* t is the transparency: 1 tracks the input, 0 holds and regenerates the
* state on Cx. Regeneration and the start-up offset are faded in and out
* over the first 20 ps, because a regenerating latch at its balance point
* makes the operating point singular, and a lasting offset would give a
* divider loop a balanced fixed point to sit on.
.subckt bh_latch inp inn t x vss scale=0.05 tau=5p offset=0
Bx vss x I = (v(t,vss) * (tanh((v(inp,inn) + {offset} * exp(-time / 20p)) / {scale}) - v(x,vss)) + (1 - v(t,vss)) * (1 - exp(-time / 20p)) * (tanh(2 * v(x,vss)) - v(x,vss))) / 1000
Rx x vss 1e12
Cx x vss {tau / 1000}
.ends

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------
* CML data level: resistive loads to vcc, a high state gives outp = vcc
.subckt bh_cml s outp outn vcc vss tail=2.8m load=100 scale=0.2 cout=10f
Rp vcc outp {load}
Rn vcc outn {load}
Bp outp vss I = {tail / 2} * (1 - tanh(v(s,vss) / {scale}))
Bn outn vss I = {tail / 2} * (1 + tanh(v(s,vss) / {scale}))
Cp outp vss {cout}
Cn outn vss {cout}
.ends

* CML clock level: one VBE below the data level, from a follower
.subckt bh_clk s outp outn vcc vss swing=0.28 drop=0.9 scale=0.2 rout=30 cout=10f
Bp np vss V = v(vcc,vss) - {drop} - {swing / 2} * (1 - tanh(v(s,vss) / {scale}))
Bn nn vss V = v(vcc,vss) - {drop} - {swing / 2} * (1 + tanh(v(s,vss) / {scale}))
Rp np outp {rout}
Rn nn outn {rout}
Cp outp vss {cout}
Cn outn vss {cout}
.ends

* CMOS rail to rail on vdd
.subckt bh_cmos s out vdd vss scale=0.2 rout=200 cout=5f
Bo no vss V = 0.5 * v(vdd,vss) * (1 + tanh(v(s,vss) / {scale}))
Ro no out {rout}
Co out vss {cout}
.ends
