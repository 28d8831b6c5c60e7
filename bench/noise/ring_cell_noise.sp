* delay cell noise at a bias point
.param v_inp=0.65 v_inn=0.40 v_outp=0.45 v_outn=0.65 v_vtail=0.35 v_vbp=0.30 v_vdd=0.7 v_tail=0.3
.param w_outp=0 w_outn=0 w_tail=0

* one delay cell, every pin and the tail node held
Xcell inp inn outp outn vtail vbp vdd 0 delay_cell
Vinp inp 0 {v_inp} ac 1
Vinn inn 0 {v_inn}
Voutp outp 0 {v_outp}
Voutn outn 0 {v_outn}
Vvtail vtail 0 {v_vtail}
Vvbp vbp 0 {v_vbp}
Vvdd vdd 0 {v_vdd}
Vtail xcell.tail 0 {v_tail}

* phase-weighted sum of the currents into the held nodes
Hweight weighted 0 poly(3) Voutp Voutn Vtail 0 {w_outp} {w_outn} {w_tail}
