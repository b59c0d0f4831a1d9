Train of five square pulses on a powered 5.5 V rail through 1 ohm

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

.param amplitude=0.5
.param period=1u
.csparam amplitude={amplitude}
.csparam period={period}

* The rail comes up over 20 us and settles for 10 us, as in the glitch
* bench. The train source sits in series with the supply, so the pulses ride
* on 5.5 V and see the same 1 ohm.
vvdd5 base 0 pwl(0 0 20u 5.5)
vtrain supply base pulse(0 {amplitude} 30u 2n 2n {period/2-2n} {period} 5)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
let window = 30u + 5 * period + 10u
let step = period / 50
if step > 10n
  let step = 10n
end
tran $&step $&window
write ft_train.raw
echo "amplitude_v = $&amplitude"
echo "period_s = $&period"
.endc

.end
