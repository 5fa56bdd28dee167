punbuf settle_fast: full-swing rise and fall into 1 nF, fast mode
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4
* A 10 Tohm shunt on every node, under a picoampere each, lets the operating point converge
* on the extracted buffer at ss_cold, where it otherwise came from ngspice's transient fallback.
.option rshunt=1e13

.param window=8u edge=10n low=0.2 high={vdd-0.2}
.param mode_level={vdd}
.include $ROOT/benches/settle_full.inc
.end
