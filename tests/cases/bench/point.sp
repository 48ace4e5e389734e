* ---- point {tag}: {label}
* input slew {slew} ns: {derate} x {slew} ns between the slew thresholds
* ({rise_lo} % -> {rise_hi} % rising, {fall_hi} % -> {fall_lo} % falling): a linear ramp of
* {ramp_up} ns up at {t_up} ns and {ramp_down} ns down at {t_down} ns; load {load} pF
V{tag}dd vdd_{tag} 0 {vdd}
V{tag}in in_{tag} 0 PWL(0 0 {t_up}n 0 {t_up_end}n {vdd} {t_down}n {vdd} {t_down_end}n 0)
X{tag} {ports} {cell}
C{tag}load out_{tag} 0 {load}p
* the output before, between and after the two input edges: which way does it go?
.meas tran {tag}_out_start find v(out_{tag}) at={t_up}n
.meas tran {tag}_out_between find v(out_{tag}) at={t_down}n
.meas tran {tag}_out_end find v(out_{tag}) at={t_stop}n
* the input at its delay thresholds
.meas tran {tag}_in_up when v(in_{tag})={in_rise_v} td={t_up}n cross=1
.meas tran {tag}_in_down when v(in_{tag})={in_fall_v} td={t_down}n cross=1
* the output at every threshold the header declares, after each input edge
* (either direction: the direction comes from out_start/out_between/out_end)
.meas tran {tag}_up_out_rise when v(out_{tag})={out_rise_v} td={t_up}n cross=1
.meas tran {tag}_up_out_fall when v(out_{tag})={out_fall_v} td={t_up}n cross=1
.meas tran {tag}_up_rise_lo when v(out_{tag})={rise_lo_v} td={t_up}n cross=1
.meas tran {tag}_up_rise_hi when v(out_{tag})={rise_hi_v} td={t_up}n cross=1
.meas tran {tag}_up_fall_lo when v(out_{tag})={fall_lo_v} td={t_up}n cross=1
.meas tran {tag}_up_fall_hi when v(out_{tag})={fall_hi_v} td={t_up}n cross=1
.meas tran {tag}_down_out_rise when v(out_{tag})={out_rise_v} td={t_down}n cross=1
.meas tran {tag}_down_out_fall when v(out_{tag})={out_fall_v} td={t_down}n cross=1
.meas tran {tag}_down_rise_lo when v(out_{tag})={rise_lo_v} td={t_down}n cross=1
.meas tran {tag}_down_rise_hi when v(out_{tag})={rise_hi_v} td={t_down}n cross=1
.meas tran {tag}_down_fall_lo when v(out_{tag})={fall_lo_v} td={t_down}n cross=1
.meas tran {tag}_down_fall_hi when v(out_{tag})={fall_hi_v} td={t_down}n cross=1
* supply charge over each window, and the supply current at its end (the final state's leakage)
.meas tran {tag}_q_up integ i(V{tag}dd) from={t_up}n to={t_down}n
.meas tran {tag}_i_up find i(V{tag}dd) at={t_down}n
.meas tran {tag}_q_down integ i(V{tag}dd) from={t_down}n to={t_stop}n
.meas tran {tag}_i_down find i(V{tag}dd) at={t_stop}n
* charge from the input source over each edge
.meas tran {tag}_qin_up integ i(V{tag}in) from={t_up}n to={t_down}n
.meas tran {tag}_qin_down integ i(V{tag}in) from={t_down}n to={t_stop}n
