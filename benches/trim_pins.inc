* Trim pins of the sensor's code

* code and its bits
.param code_full={csens < 2.5p ? code_1p : (csens < 6p ? code_4p : code_8p)}
.param code_low={csens < 2.5p ? code_lp_1p : (csens < 6p ? code_lp_4p : code_lp_8p)}
.param code={lp > 0.5 ? code_low : code_full}
.param bit2={floor(code/4)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

* Drive each pin from the supply node through 1 kohm, so that it follows a supply ramp
bt0 t0_src 0 v={bit0}*v(vdd)
rt0 t0_src t0 1k
bt1 t1_src 0 v={bit1}*v(vdd)
rt1 t1_src t1 1k
bt2 t2_src 0 v={bit2}*v(vdd)
rt2 t2_src t2 1k
