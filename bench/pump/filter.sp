* loop filter impedance

Xfilter vctrl vc1 0 loop_filter
Iac 0 vctrl dc 0 ac 1
Cw_vc1 vc1 0 {wire_between*wire_scale*cap_scale}
