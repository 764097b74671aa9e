venrank whole circuit at 250 MS/s: calibration, then a 2.5 mV ramp in normal mode
* ------------------------------------------------------------------------------
* full250.sp  whole-circuit bench at 250 MS/s
* ------------------------------------------------------------------------------
.param period = 4n
.include full.inc
.end
