* written by python3 -m tusqo.trim --jobs 8 --out benches/codes.inc
* 1p: Q 0.696, PM 66.1 deg, settling 0.227 us at tt
* 4p: Q 0.704, PM 65.7 deg, settling 0.219 us at tt
* 8p: Q 0.659, PM 68.1 deg, settling 0.239 us at tt
.param code_1p=4
.param code_4p=1
.param code_8p=0
