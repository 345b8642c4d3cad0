Hodra two tones over four 63-chip windows
.param long_pin=0 member_code=2 offset_code=16 gain_code=6
.include benches/channel_fixture.spice

vsupply vdd 0 {vdd}
vreset rst_n 0 pwl(0 0 21.5u 0 21.505u {vdd})

* windows start on clock edges at 23.4375 us + (k - 1) * 984.375 us
* frozen in windows 1 and 2, so the sequence runs from window 3
vfreeze freeze 0 pwl(0 {vdd} 1107.8125u {vdd} 1107.8175u 0)

* sensor: 0.7 V common mode, 20 mV DC in window 2, two tones from window 4
vsensor_cm sensor_cm 0 0.7
vdc_p dc_p sensor_cm pwl(0 0 1008.8125u 0 1008.8175u 10m 1993.1875u 10m 1993.1925u 0)
vdc_n dc_n sensor_cm pwl(0 0 1008.8125u 0 1008.8175u -10m 1993.1875u -10m 1993.1925u 0)
vtone1_p tone1_p dc_p sin(0 0.1 3.1k 2977.5625u)
vtone1_n tone1_n dc_n sin(0 -0.1 3.1k 2977.5625u)
vtone2_p inp_source tone1_p sin(0 0.1 11.7k 2977.5625u)
vtone2_n inn_source tone1_n sin(0 -0.1 11.7k 2977.5625u)

.tran 0.2u 6919.125u 0 0.5u

.control
set num_threads=1
save v(outp) v(outn) v(inp_source) v(inn_source) v(xdut.straight) v(xdut.cross) v(sample)
run
rusage cputime
let vout = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn))/2
let vin = v(inp_source) - v(inn_source)
let straight = v(xdut.straight)
let cross = v(xdut.cross)
let sample = v(sample)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout vcm_out vin straight cross sample
.endc
.end
