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

* window 1 starts on the clock edge at 31.25 us, window 3 is captured at 2984.375 us
.tran 0.2u 2990u 0 1u

.control
set num_threads=1
save v(outp) v(outn) v(inp_source) v(inn_source) v(xdut.straight) v(xdut.cross) v(sample) v(xdut.reset)
run
rusage cputime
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
