LIMOS model parameters: slope of the ramp at one range and full-scale setting
.param range=1 fstrim=0 ptap=0
.include $ROOT/spice/limos_analog.spice
.include $ROOT/benches/model_analog.spi

.control
save rst xana.vramp xana.xcore.bot
* the fast range's 256 clocks; the capacitor line takes the fast ramp at two settings
tran 20n 15u 1.9u
wrdata model_ramp.txt v(rst) v(xana.vramp) v(xana.xcore.bot)
.endc
.end
