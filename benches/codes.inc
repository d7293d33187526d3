* written by make codes
* 1p: Q 0.647, PM 68.7 deg, settling 0.275 us at tt
* 4p: Q 0.666, PM 67.7 deg, settling 0.273 us at tt
* 8p: Q 0.629, PM 69.6 deg, settling 0.304 us at tt
.param code_1p=4
.param code_4p=1
.param code_8p=0
