* written by make codes-lp
* 1p: Q 0.610, PM 70.7 deg, settling 0.516 us at tt with lp high, window rule
* 4p: Q 0.671, PM 67.4 deg, settling 0.495 us at tt with lp high
* 8p: Q 0.645, PM 68.8 deg, settling 0.547 us at tt with lp high
.param code_lp_1p=5
.param code_lp_4p=1
.param code_lp_8p=0
