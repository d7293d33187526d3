* written by make codes
* 1p: Q 0.650, PM 68.5 deg, settling 0.265 us at tt
* 4p: Q 0.673, PM 67.3 deg, settling 0.266 us at tt
* 8p: Q 0.629, PM 69.6 deg, settling 0.299 us at tt
.param code_1p=4
.param code_4p=1
.param code_8p=0
