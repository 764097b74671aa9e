switch_ron: on-resistance of the sampler and decoder gates over the DAC range
* ------------------------------------------------------------------------------
* switch_ron.sp  switch on-resistance over the DAC range
* ------------------------------------------------------------------------------

* ==============================================================================
* supplies and test level
* ==============================================================================
vsupply avdd 0 {vdd}
vsig sig 0 0.9

* ==============================================================================
* sampler, VIN path (CAL low) and VDAC path (CAL high), tracking
* ==============================================================================
vcal cal 0 {vdd}
xvin sig sig vsvin 0   0 avdd 0 venrank_sampler
xdac sig sig vsdac cal 0 avdd 0 venrank_sampler
ivin 0 vsvin 10u
idac 0 vsdac 10u

* ==============================================================================
* decoder, code 40 (group 4, fine 4), every tap at the test level
* ==============================================================================
xdec sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig sig
+ vdac 0 0 0 0 avdd 0 0 0 0
+ 0 0 0 0 avdd 0 0 0 0 avdd 0 venrank_tapdec
idec 0 vdac 10u

.control
dc vsig 0.7 1.1 0.005
let ron_vin    = (v(vsvin) - v(sig)) / 10u
let ron_dac    = (v(vsdac) - v(sig)) / 10u
let ron_fine   = (v(xdec.group4) - v(sig)) / 10u
let ron_coarse = (v(vdac) - v(xdec.group4)) / 10u
let vin_max    = vecmax(ron_vin)
let dac_max    = vecmax(ron_dac)
let fine_max   = vecmax(ron_fine)
let coarse_max = vecmax(ron_coarse)
echo "ron_vin_max_ohm = $&vin_max"
echo "ron_dac_max_ohm = $&dac_max"
echo "ron_fine_max_ohm = $&fine_max"
echo "ron_coarse_max_ohm = $&coarse_max"
.endc

.end
