punbuf settle_fast: full-swing rise and fall into 1 nF, fast mode
.include $ROOT/ip/punbuf.spice
.option method=gear reltol=1e-4

.param window=8u edge=10n low=0.2 high={vdd-0.2}
.param mode_level={vdd}
.include $ROOT/benches/settle_full.inc
.end
