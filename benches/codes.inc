* written by make codes
* 1p: Q 0.656, PM 68.2 deg, settling 0.256 us at tt
* 4p: Q 0.676, PM 67.2 deg, settling 0.260 us at tt
* 8p: Q 0.638, PM 69.1 deg, settling 0.290 us at tt
.param code_1p=4
.param code_4p=1
.param code_8p=0
