Hodra start-up from a supply ramp
.param long_pin=0 member_code=2 offset_code=16 gain_code=6
.include benches/channel_fixture.spice

* supply ramps in 10 us, rst_n is released at 30 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vreset rst_n 0 pwl(0 0 30u 0 30.005u {vdd})
vfreeze freeze 0 {vdd}

* 20 mV DC input throughout
vsensor_cm sensor_cm 0 0.7
vsensor_p inp_source sensor_cm 10m
vsensor_n inn_source sensor_cm -10m

* window 1 starts on the clock edge at 31.25 us, window 3 ends at 2984.375 us
.tran 0.2u 2990u 0 0.5u

.control
set num_threads=1
save v(outp) v(outn) v(inp_source) v(inn_source) v(xdut.straight) v(xdut.cross) v(sample) v(xdut.reset) v(vdd)
run
rusage cputime

* check the schedule, because a lost clock edge would make the windows late
let half = vecmax(v(vdd))/2
meas tran capture_1 when v(sample)=half fall=1
meas tran capture_3 when v(sample)=half fall=3
let capture_late = abs(capture_1 - 1017.578125e-6) + abs(capture_3 - 2986.328125e-6)
if capture_late > 0.9765625e-6
  echo "error: windows 1 and 3 captured at $&capture_1 and $&capture_3 s, the schedule says 1017.578 and 2986.328 us"
  quit 1
end
let vout = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn))/2
let vin = v(inp_source) - v(inn_source)
let straight = v(xdut.straight)
let cross = v(xdut.cross)
let sample = v(sample)
let reset = v(xdut.reset)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vcm_out vin straight cross sample reset
.endc
.end
