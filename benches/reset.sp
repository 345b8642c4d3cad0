Hodra reset settling after an overdriven window
.param long_pin=1 member_code=2 offset_code=16 gain_code=15
.include benches/channel_fixture.spice

vsupply vdd 0 {vdd}
vreset rst_n 0 pwl(0 0 21.5u 0 21.505u {vdd})
vfreeze freeze 0 {vdd}

* windows of 127 chips start at 23.4375 us and 2007.8125 us
* window 1 has zero input, window 2 is overdriven with 150 mV DC
vsensor_cm sensor_cm 0 0.7
vover_p inp_source sensor_cm pwl(0 0 2008.8125u 0 2008.8175u 75m)
vover_n inn_source sensor_cm pwl(0 0 2008.8125u 0 2008.8175u -75m)

* one tail unit with its gate on vbt and its drain held at the tail node
* The drawn cells are simulated from their extraction, whose devices are renumbered, so the
* tail's Vdsat is read from this copy at the same bias.
xtail_copy tail_copy xdut.xint.vbt vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=2.9 pd=20 ps=20
etail_copy tail_copy 0 xdut.xint.xota.tail 0 1

.tran 0.5u 4002u 0 0.5u

.control
set num_threads=1
save v(outp) v(outn) v(xdut.reset) v(sample) v(vdd) v(xdut.xint.xota.tail) @m.xtail_copy.msky130_fd_pr__pfet_01v8[vdsat]
run
rusage cputime
let half = v(vdd)[0]/2
let vout = v(outp) - v(outn)

* read each reset level just before reset opens
meas tran reset_end_1 when v(xdut.reset)=half fall=3
meas tran reset_end_2 when v(xdut.reset)=half fall=4
let before_1 = reset_end_1 - 20n
let before_2 = reset_end_2 - 20n
meas tran level_after_zero find vout at=$&before_1
meas tran level_after_overload find vout at=$&before_2
meas tran peak_overload max vout from=2010u to=3990u
meas tran tail_sd find v(xdut.xint.xota.tail) at=$&before_2
meas tran tail_vdsat find @m.xtail_copy.msky130_fd_pr__pfet_01v8[vdsat] at=$&before_2
let settle_mv = abs(level_after_overload - level_after_zero)*1000
let tail_headroom_mv = (v(vdd)[0] - tail_sd - abs(tail_vdsat))*1000
echo "overdriven window peak $&peak_overload V"
echo "reset levels after the zero and the overdriven window: $&level_after_zero $&level_after_overload V"

* check the schedule, because a lost clock edge would move the reset quarters
meas tran capture_1 when v(sample)=half fall=1
meas tran capture_2 when v(sample)=half fall=2
let capture_late = abs(capture_1 - 2009.765625e-6) + abs(capture_2 - 3994.140625e-6)
if capture_late > 0.9765625e-6
  echo "error: windows captured at $&capture_1 and $&capture_2 s, the schedule says 2009.766 and 3994.141 us"
else
  echo "tail_headroom_mv = $&tail_headroom_mv"
  echo "settle_mv = $&settle_mv"
end
.endc
.end
