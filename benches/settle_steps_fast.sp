punbuf settle_steps_fast: large and small steps into 1 nF and 100 pF, fast mode
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4

.param window=8u edge=10n
.param mode_level={vdd}
.include $ROOT/benches/settle_steps.inc
.end
