* written by python3 -m tusqo.trim --jobs 4 --out benches/codes.inc
* 1p: Q 0.688, PM 66.5 deg, settling 0.245 us at tt
* 4p: Q 0.690, PM 66.4 deg, settling 0.227 us at tt
* 8p: Q 0.518, PM 75.4 deg, settling 0.314 us at tt
.param code_1p=3
.param code_4p=0
.param code_8p=0
