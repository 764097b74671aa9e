venrank whole circuit at 200 MS/s: calibration, then a 2.5 mV ramp in normal mode
* ------------------------------------------------------------------------------
* full.sp  whole-circuit bench at 200 MS/s
* ------------------------------------------------------------------------------
.param period = 5n
.include full.inc
.end
