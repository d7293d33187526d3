* Tusqo hard core

.subckt core inp inn c1 vo t0 t1 t2 rst rstb lp vbn vbc vdd vss
xota inp inn c1 vo vbn vbc vdd vss ota
xbank c1 vo t0 t1 t2 rst rstb lp vdd vss ccbank
.ends core
