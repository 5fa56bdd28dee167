punbuf settle_steps_eco: large and small steps into 1 nF and 100 pF, economy mode
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4

.param window=16u edge=10n
.param mode_level=0
.include $ROOT/benches/settle_steps.inc
.end
