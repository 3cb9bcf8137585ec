uvring bench leak: the cells' spacers and data held at DC operating points
* ----------------------------------------------------------------------------------------
* leak.sp  Held spacers and data of the cells
* ----------------------------------------------------------------------------------------
* Written by uvring.study.leak (python3 -m uvring.study.leak deck); do not edit.
* One copy of a cell for each held state, with its own VDD and input sources. A stack
* node between two off devices settles over about 100 us, so each state is a DC
* operating point, not a hold. .nodeset on every output and on the net that holds its
* inverse picks the stored value; the post script checks each output's level.

* c2_00: uv_c2_1 A=0 B=0 Q=0 (inputs and output at 0)
Vvdd_c2_00 vdd_c2_00 0 {vdd}
Va_c2_00 a_c2_00 0 0
Vb_c2_00 b_c2_00 0 0
Xc2_00 a_c2_00 b_c2_00 q_c2_00 vdd_c2_00 0 uv_c2_1

* c2_11: uv_c2_1 A=1 B=1 Q=1 (inputs and output at 1)
Vvdd_c2_11 vdd_c2_11 0 {vdd}
Va_c2_11 a_c2_11 0 {vdd}
Vb_c2_11 b_c2_11 0 {vdd}
Xc2_11 a_c2_11 b_c2_11 q_c2_11 vdd_c2_11 0 uv_c2_1

* c2r_spacer: uv_c2r_1 A=0 B=0 RESET_B=1 Q=0 (the 0 spacer, RESET_B released)
Vvdd_c2r_spacer vdd_c2r_spacer 0 {vdd}
Va_c2r_spacer a_c2r_spacer 0 0
Vb_c2r_spacer b_c2r_spacer 0 0
Vreset_b_c2r_spacer reset_b_c2r_spacer 0 {vdd}
Xc2r_spacer a_c2r_spacer b_c2r_spacer reset_b_c2r_spacer q_c2r_spacer vdd_c2r_spacer 0 uv_c2r_1

* c2s_spacer: uv_c2s_1 A=1 B=1 SET=0 Q=1 (the 1 spacer, SET released)
Vvdd_c2s_spacer vdd_c2s_spacer 0 {vdd}
Va_c2s_spacer a_c2s_spacer 0 {vdd}
Vb_c2s_spacer b_c2s_spacer 0 {vdd}
Vset_c2s_spacer set_c2s_spacer 0 0
Xc2s_spacer a_c2s_spacer b_c2s_spacer set_c2s_spacer q_c2s_spacer vdd_c2s_spacer 0 uv_c2s_1

* drreg_r_spacer: uv_drreg_r_1 DT=0 DF=0 EN=1 RESET_B=1 QT=0 QF=0 (spacer held, DT=0 DF=0 EN=1 RESET_B=1)
Vvdd_drreg_r_spacer vdd_drreg_r_spacer 0 {vdd}
Vdt_drreg_r_spacer dt_drreg_r_spacer 0 0
Vdf_drreg_r_spacer df_drreg_r_spacer 0 0
Ven_drreg_r_spacer en_drreg_r_spacer 0 {vdd}
Vreset_b_drreg_r_spacer reset_b_drreg_r_spacer 0 {vdd}
Xdrreg_r_spacer dt_drreg_r_spacer df_drreg_r_spacer en_drreg_r_spacer reset_b_drreg_r_spacer qt_drreg_r_spacer qf_drreg_r_spacer vdd_drreg_r_spacer 0 uv_drreg_r_1

* drreg_r_data: uv_drreg_r_1 DT=1 DF=0 EN=1 RESET_B=1 QT=1 QF=0 (data held, DT=1 DF=0 EN=1 RESET_B=1)
Vvdd_drreg_r_data vdd_drreg_r_data 0 {vdd}
Vdt_drreg_r_data dt_drreg_r_data 0 {vdd}
Vdf_drreg_r_data df_drreg_r_data 0 0
Ven_drreg_r_data en_drreg_r_data 0 {vdd}
Vreset_b_drreg_r_data reset_b_drreg_r_data 0 {vdd}
Xdrreg_r_data dt_drreg_r_data df_drreg_r_data en_drreg_r_data reset_b_drreg_r_data qt_drreg_r_data qf_drreg_r_data vdd_drreg_r_data 0 uv_drreg_r_1

* drreg_s_spacer: uv_drreg_s_1 DT=1 DF=1 EN=0 SET=0 QT=1 QF=1 (spacer held, DT=1 DF=1 EN=0 SET=0)
Vvdd_drreg_s_spacer vdd_drreg_s_spacer 0 {vdd}
Vdt_drreg_s_spacer dt_drreg_s_spacer 0 {vdd}
Vdf_drreg_s_spacer df_drreg_s_spacer 0 {vdd}
Ven_drreg_s_spacer en_drreg_s_spacer 0 0
Vset_drreg_s_spacer set_drreg_s_spacer 0 0
Xdrreg_s_spacer dt_drreg_s_spacer df_drreg_s_spacer en_drreg_s_spacer set_drreg_s_spacer qt_drreg_s_spacer qf_drreg_s_spacer vdd_drreg_s_spacer 0 uv_drreg_s_1

* drreg_s_data: uv_drreg_s_1 DT=0 DF=1 EN=0 SET=0 QT=0 QF=1 (data held, DT=0 DF=1 EN=0 SET=0)
Vvdd_drreg_s_data vdd_drreg_s_data 0 {vdd}
Vdt_drreg_s_data dt_drreg_s_data 0 0
Vdf_drreg_s_data df_drreg_s_data 0 {vdd}
Ven_drreg_s_data en_drreg_s_data 0 0
Vset_drreg_s_data set_drreg_s_data 0 0
Xdrreg_s_data dt_drreg_s_data df_drreg_s_data en_drreg_s_data set_drreg_s_data qt_drreg_s_data qf_drreg_s_data vdd_drreg_s_data 0 uv_drreg_s_1

.nodeset v(q_c2_00)=0
.nodeset v(xc2_00.x)={vdd}
.nodeset v(q_c2_11)={vdd}
.nodeset v(xc2_11.x)=0
.nodeset v(q_c2r_spacer)=0
.nodeset v(xc2r_spacer.x)={vdd}
.nodeset v(q_c2s_spacer)={vdd}
.nodeset v(xc2s_spacer.x)=0
.nodeset v(qt_drreg_r_spacer)=0
.nodeset v(xdrreg_r_spacer.x_t)={vdd}
.nodeset v(qf_drreg_r_spacer)=0
.nodeset v(xdrreg_r_spacer.x_f)={vdd}
.nodeset v(qt_drreg_r_data)={vdd}
.nodeset v(xdrreg_r_data.x_t)=0
.nodeset v(qf_drreg_r_data)=0
.nodeset v(xdrreg_r_data.x_f)={vdd}
.nodeset v(qt_drreg_s_spacer)={vdd}
.nodeset v(xdrreg_s_spacer.x_t)=0
.nodeset v(qf_drreg_s_spacer)={vdd}
.nodeset v(xdrreg_s_spacer.x_f)=0
.nodeset v(qt_drreg_s_data)=0
.nodeset v(xdrreg_s_data.x_t)={vdd}
.nodeset v(qf_drreg_s_data)={vdd}
.nodeset v(xdrreg_s_data.x_f)=0

.option abstol=1e-16
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd_c2_00) i(vvdd_c2_00) v(a_c2_00) i(va_c2_00) v(b_c2_00) i(vb_c2_00) v(q_c2_00) v(vdd_c2_11) i(vvdd_c2_11) v(a_c2_11) i(va_c2_11) v(b_c2_11) i(vb_c2_11) v(q_c2_11) v(vdd_c2r_spacer) i(vvdd_c2r_spacer) v(a_c2r_spacer) i(va_c2r_spacer) v(b_c2r_spacer) i(vb_c2r_spacer) v(reset_b_c2r_spacer) i(vreset_b_c2r_spacer) v(q_c2r_spacer) v(vdd_c2s_spacer) i(vvdd_c2s_spacer) v(a_c2s_spacer) i(va_c2s_spacer) v(b_c2s_spacer) i(vb_c2s_spacer) v(set_c2s_spacer) i(vset_c2s_spacer) v(q_c2s_spacer) v(vdd_drreg_r_spacer) i(vvdd_drreg_r_spacer) v(dt_drreg_r_spacer) i(vdt_drreg_r_spacer) v(df_drreg_r_spacer) i(vdf_drreg_r_spacer) v(en_drreg_r_spacer) i(ven_drreg_r_spacer) v(reset_b_drreg_r_spacer) i(vreset_b_drreg_r_spacer) v(qt_drreg_r_spacer) v(qf_drreg_r_spacer) v(vdd_drreg_r_data) i(vvdd_drreg_r_data) v(dt_drreg_r_data) i(vdt_drreg_r_data) v(df_drreg_r_data) i(vdf_drreg_r_data) v(en_drreg_r_data) i(ven_drreg_r_data) v(reset_b_drreg_r_data) i(vreset_b_drreg_r_data) v(qt_drreg_r_data) v(qf_drreg_r_data) v(vdd_drreg_s_spacer) i(vvdd_drreg_s_spacer) v(dt_drreg_s_spacer) i(vdt_drreg_s_spacer) v(df_drreg_s_spacer) i(vdf_drreg_s_spacer) v(en_drreg_s_spacer) i(ven_drreg_s_spacer) v(set_drreg_s_spacer) i(vset_drreg_s_spacer) v(qt_drreg_s_spacer) v(qf_drreg_s_spacer) v(vdd_drreg_s_data) i(vvdd_drreg_s_data) v(dt_drreg_s_data) i(vdt_drreg_s_data) v(df_drreg_s_data) i(vdf_drreg_s_data) v(en_drreg_s_data) i(ven_drreg_s_data) v(set_drreg_s_data) i(vset_drreg_s_data) v(qt_drreg_s_data) v(qf_drreg_s_data)
op
wrdata leak.data v(vdd_c2_00) i(vvdd_c2_00) v(a_c2_00) i(va_c2_00) v(b_c2_00) i(vb_c2_00) v(q_c2_00) v(vdd_c2_11) i(vvdd_c2_11) v(a_c2_11) i(va_c2_11) v(b_c2_11) i(vb_c2_11) v(q_c2_11) v(vdd_c2r_spacer) i(vvdd_c2r_spacer) v(a_c2r_spacer) i(va_c2r_spacer) v(b_c2r_spacer) i(vb_c2r_spacer) v(reset_b_c2r_spacer) i(vreset_b_c2r_spacer) v(q_c2r_spacer) v(vdd_c2s_spacer) i(vvdd_c2s_spacer) v(a_c2s_spacer) i(va_c2s_spacer) v(b_c2s_spacer) i(vb_c2s_spacer) v(set_c2s_spacer) i(vset_c2s_spacer) v(q_c2s_spacer) v(vdd_drreg_r_spacer) i(vvdd_drreg_r_spacer) v(dt_drreg_r_spacer) i(vdt_drreg_r_spacer) v(df_drreg_r_spacer) i(vdf_drreg_r_spacer) v(en_drreg_r_spacer) i(ven_drreg_r_spacer) v(reset_b_drreg_r_spacer) i(vreset_b_drreg_r_spacer) v(qt_drreg_r_spacer) v(qf_drreg_r_spacer) v(vdd_drreg_r_data) i(vvdd_drreg_r_data) v(dt_drreg_r_data) i(vdt_drreg_r_data) v(df_drreg_r_data) i(vdf_drreg_r_data) v(en_drreg_r_data) i(ven_drreg_r_data) v(reset_b_drreg_r_data) i(vreset_b_drreg_r_data) v(qt_drreg_r_data) v(qf_drreg_r_data) v(vdd_drreg_s_spacer) i(vvdd_drreg_s_spacer) v(dt_drreg_s_spacer) i(vdt_drreg_s_spacer) v(df_drreg_s_spacer) i(vdf_drreg_s_spacer) v(en_drreg_s_spacer) i(ven_drreg_s_spacer) v(set_drreg_s_spacer) i(vset_drreg_s_spacer) v(qt_drreg_s_spacer) v(qf_drreg_s_spacer) v(vdd_drreg_s_data) i(vvdd_drreg_s_data) v(dt_drreg_s_data) i(vdt_drreg_s_data) v(df_drreg_s_data) i(vdf_drreg_s_data) v(en_drreg_s_data) i(ven_drreg_s_data) v(set_drreg_s_data) i(vset_drreg_s_data) v(qt_drreg_s_data) v(qf_drreg_s_data)
.endc
.end
