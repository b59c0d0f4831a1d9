Power-up ramp of VDD5 from 0 to 5.5 V through 1 ohm, ramp time swept

.include $ROOT/benches/dut.inc
.include $ROOT/benches/powered_pads.inc

.param ramp_time=1u
.csparam ramp_time={ramp_time}

vvdd5 supply 0 pwl(0 0 {ramp_time} 5.5)
rvdd5 supply VDD5 1

.control
set num_threads=1
set filetype=ascii
let window = ramp_time + 10u
let step = ramp_time / 100
if step > 10n
  let step = 10n
end
if step < 0.5n
  let step = 0.5n
end
tran $&step $&window
write ft_ramp.raw
echo "ramp_time_s = $&ramp_time"
.endc

.end
