punbuf settle_steps_fast: large and small steps into 1 nF and 100 pF, fast mode
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4
* A 10 Tohm shunt on every node, under a picoampere each, lets the operating point converge
* on the extracted buffer at ss_cold, where it otherwise came from ngspice's transient fallback.
.option rshunt=1e13

.param window=8u edge=10n
.param mode_level={vdd}
.include $ROOT/benches/settle_steps.inc
.end
