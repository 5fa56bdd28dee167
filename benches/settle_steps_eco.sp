punbuf settle_steps_eco: large and small steps into 1 nF and 100 pF, economy mode
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4
* A 10 Tohm shunt on every node, under a picoampere each, lets the operating point converge
* on the extracted buffer at ss_cold, where it otherwise came from ngspice's transient fallback.
.option rshunt=1e13

.param window=16u edge=10n
.param mode_level=0
.include $ROOT/benches/settle_steps.inc
.end
