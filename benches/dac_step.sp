Hodra offset DAC code steps

vsupply vdd 0 {vdd}

* bias the units from a diode of 31 units at two thirds of 1 uA
* One instance with m copies is enough here, because its draw only scales every step alike.
idd vbd 0 {2u/3}
xdd vbd vbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=31 ad=0.29 as=0.29 pd=2.6 ps=2.6

* hold the folding nodes at the OTA's operating point
* The extracted OTA in its gain fixture sits at 0.33 V at tt, 0.32 V slow and 0.35 V fast.
xdut foldp foldn offset0 offset1 offset2 offset3 offset4 vbd vdd 0 hodra_offset_dac
vfoldp foldp 0 0.33
vfoldn foldn 0 0.33

* derive the code bits from one swept source
* The quarter keeps floor() clear of a code that the sweep lands a hair below.
vcode code 0 0
boffset0 offset0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
boffset1 offset1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
boffset2 offset2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
boffset3 offset3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
boffset4 offset4 0 v = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))

.control
set num_threads=1
dc vcode 0 31 1

* check the sweep
if length(v(code)) <> 32
  echo "error: the code sweep holds $&length(v(code)) points, not 32"
  quit 1
end

* find the step of the differential current at each code
let output = i(vfoldp) - i(vfoldn)
let steps = output[1,31] - output[0,30]
let mean_step = mean(steps)
if mean_step <= 0
  echo "error: mean step $&mean_step A is not positive, foldp and foldn are swapped"
  quit 1
end
let code = 1
while code < 32
  let step_na = steps[code - 1] * 1e9
  echo "code $&code step $&step_na nA"
  let code = code + 1
end

* compare the worst step with the mean
let dnl = abs(steps / mean_step - 1)
let dnl_max_lsb = vecmax(dnl)
let step_mean_na = mean_step * 1e9
let step_min_na = vecmin(steps) * 1e9
echo "step_mean_na = $&step_mean_na"
echo "step_min_na = $&step_min_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
.endc
.end
