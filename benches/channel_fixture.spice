* Hodra channel testbench fixture
.include circuits/hodra_integrator.spice
.include circuits/hodra_channel.spice

* references
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 10k
iref vdd ibias 1u

* clock through 1 kOhm
.include benches/clock.spice

* sensor through 1 kOhm a side
rinp inp_source inp 1k
rinn inn_source inn 1k

* ADC sampler
cloadp outp 0 1p
cloadn outn 0 1p

* static pins from the deck's codes
vlong long 0 {vdd*long_pin}
vmember0 member0 0 {vdd*(floor(member_code/1) - 2*floor(member_code/2))}
vmember1 member1 0 {vdd*(floor(member_code/2) - 2*floor(member_code/4))}
vmember2 member2 0 {vdd*(floor(member_code/4) - 2*floor(member_code/8))}
vmember3 member3 0 {vdd*(floor(member_code/8) - 2*floor(member_code/16))}
vmember4 member4 0 {vdd*(floor(member_code/16) - 2*floor(member_code/32))}
vmember5 member5 0 {vdd*(floor(member_code/32) - 2*floor(member_code/64))}
vmember6 member6 0 {vdd*(floor(member_code/64) - 2*floor(member_code/128))}
vmember7 member7 0 {vdd*(floor(member_code/128) - 2*floor(member_code/256))}
voffset0 offset0 0 {vdd*(floor(offset_code/1) - 2*floor(offset_code/2))}
voffset1 offset1 0 {vdd*(floor(offset_code/2) - 2*floor(offset_code/4))}
voffset2 offset2 0 {vdd*(floor(offset_code/4) - 2*floor(offset_code/8))}
voffset3 offset3 0 {vdd*(floor(offset_code/8) - 2*floor(offset_code/16))}
voffset4 offset4 0 {vdd*(floor(offset_code/16) - 2*floor(offset_code/32))}
vgain0 gain0 0 {vdd*(floor(gain_code/1) - 2*floor(gain_code/2))}
vgain1 gain1 0 {vdd*(floor(gain_code/2) - 2*floor(gain_code/4))}
vgain2 gain2 0 {vdd*(floor(gain_code/4) - 2*floor(gain_code/8))}
vgain3 gain3 0 {vdd*(floor(gain_code/8) - 2*floor(gain_code/16))}

xdut inp inn outp outn vcm ibias clk rst_n long freeze
+ member0 member1 member2 member3 member4 member5 member6 member7
+ offset0 offset1 offset2 offset3 offset4 gain0 gain1 gain2 gain3 sample vdd 0 hodra_channel
