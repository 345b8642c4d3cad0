Hodra supply power over one 127-chip window
.param long_pin=1 member_code=2 offset_code=16 gain_code=6
.include benches/channel_fixture.spice

vsupply vdd 0 {vdd}
vreset rst_n 0 pwl(0 0 21.5u 0 21.505u {vdd})
vfreeze freeze 0 0
vsensor_p inp_source 0 0.7
vsensor_n inn_source 0 0.7

* window 1 starts on the clock edge at 23.4375 us and lasts 1984.375 us
.tran 0.5u 2010u 0 0.5u

.control
set num_threads=1
run
meas tran supply_current avg i(vsupply) from=25u to=2005u

* check the schedule, because a lost clock edge would make the window late
let half = v(vdd)[0]/2
meas tran capture_first when v(sample)=half fall=1
let capture_late = abs(capture_first - 2009.765625e-6)
if capture_late > 0.9765625e-6
  echo "error: the window was captured at $&capture_first s, the schedule says 2009.766 us"
else
  if supply_current > -1e-9
    echo "error: no supply current measured"
  else
    let power_uw = -supply_current*v(vdd)[0]*1e6
    echo "power_uw = $&power_uw"
  end
end
rusage cputime
.endc
.end
