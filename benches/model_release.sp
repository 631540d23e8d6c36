LIMOS model parameters: step of the ramp at its release across temperature
.param range=1 fstrim=0 ptap=0
.include $ROOT/spice/limos_analog.spice
.include $ROOT/benches/model_analog.spi

.control
save rst xana.vramp xana.xcore.bot
foreach celsius -20 50 120
  option temp=$celsius
  tran 20n 5u 1.9u
  wrdata model_release_{$celsius}.txt v(rst) v(xana.vramp) v(xana.xcore.bot)
end
.endc
.end
