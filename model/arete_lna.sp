* arete_lna_model: the IP with its drawn core replaced by polynomial devices in the core's linear network
* Every parameter is a .param that tools/model_params.py writes from the core's sweeps at the same corner.
.subckt arete_lna_model rfin rfout vdd vss

XMATCH rfin gin out rfout vdd vss lna_match

* coils and wire loads
XCOILS gin g s tap out vdd vss lna_coils

* M1 in its gate-source and drain-source voltages
.model m1_poly transconductor v0={m1_v0} w0={m1_w0} eta={m1_eta} cm={m1_cm} g00={m1_g00}
+ g10={m1_g10} g20={m1_g20} g30={m1_g30} g40={m1_g40} g50={m1_g50} g01={m1_g01} g11={m1_g11}
+ g21={m1_g21} g31={m1_g31} g41={m1_g41} g02={m1_g02} g12={m1_g12} g22={m1_g22} g32={m1_g32}
+ g03={m1_g03} g13={m1_g13} g23={m1_g23} g04={m1_g04} g14={m1_g14} g05={m1_g05} qg20={m1_qg20}
+ qg11={m1_qg11} qg02={m1_qg02} qg30={m1_qg30} qg21={m1_qg21} qg12={m1_qg12} qg03={m1_qg03}
+ qd20={m1_qd20} qd11={m1_qd11} qd02={m1_qd02} qd30={m1_qd30} qd21={m1_qd21} qd12={m1_qd12}
+ qd03={m1_qd03} qs20={m1_qs20} qs11={m1_qs11} qs02={m1_qs02} qs30={m1_qs30} qs21={m1_qs21}
+ qs12={m1_qs12} qs03={m1_qs03}
NM1 casc g s vss m1_poly

* cascode M2, gate at vdd
.model m2_poly transconductor v0={m2_v0} w0={m2_w0} cm={m2_cm} g00={m2_g00} g10={m2_g10}
+ g20={m2_g20} g30={m2_g30} g40={m2_g40} g50={m2_g50} g01={m2_g01} g11={m2_g11} g21={m2_g21}
+ g31={m2_g31} g41={m2_g41} g02={m2_g02} g12={m2_g12} g22={m2_g22} g32={m2_g32} g03={m2_g03}
+ g13={m2_g13} g23={m2_g23} g04={m2_g04} g14={m2_g14} g05={m2_g05} qg20={m2_qg20} qg11={m2_qg11}
+ qg02={m2_qg02} qg30={m2_qg30} qg21={m2_qg21} qg12={m2_qg12} qg03={m2_qg03} qd20={m2_qd20}
+ qd11={m2_qd11} qd02={m2_qd02} qd30={m2_qd30} qd21={m2_qd21} qd12={m2_qd12} qd03={m2_qd03}
+ qs20={m2_qs20} qs11={m2_qs11} qs02={m2_qs02} qs30={m2_qs30} qs21={m2_qs21} qs12={m2_qs12}
+ qs03={m2_qs03}
NM2 out vdd casc vss m2_poly

* QA in its base-emitter voltage, and its base current. The sweeps hold the tap with s, so the
* pair's junction capacitances to s sit on the tap here.
.model qa_poly transconductor v0={qa_v0} g00={qa_g00} g10={qa_g10} g20={qa_g20} g30={qa_g30}
+ g40={qa_g40} g50={qa_g50}
.model qa_base transconductor v0={qa_v0} g00={ib_g00} g10={ib_g10} g20={ib_g20} g30={ib_g30} g40={ib_g40}
+ g50={ib_g50}
NQA casc base tap tap qa_poly
NQAB base base tap tap qa_base

* QB, one of QA's two units
.model qb_poly transconductor v0={qa_v0} g00={qa_g00/2} g10={qa_g10/2} g20={qa_g20/2}
+ g30={qa_g30/2} g40={qa_g40/2} g50={qa_g50/2}
.model qb_base transconductor v0={qa_v0} g00={ib_g00/2} g10={ib_g10/2} g20={ib_g20/2} g30={ib_g30/2}
+ g40={ib_g40/2} g50={ib_g50/2}
NQB ibias baseb tap tap qb_poly
NQBB baseb baseb tap tap qb_base

* gate bias from MB through RB, the pair's from the DAC through RBB and 2 RBB
VILNA mb vss {vilna}
RMB mb ilna {rmb}
RB ilna g {rb}
IDAC vdd ibias {idac}
RBB ibias base {rbb}
RNB ibias baseb {rnb}

* the core's capacitances at its operating point
C_G_S g s {c_g_s}
C_G_CASC g casc {c_g_casc}
C_G_BASE g base {c_g_base}
C_S_CASC s casc {c_s_casc}
C_S_BASE tap base {c_s_base}
C_S_BASEB tap baseb {c_s_baseb}
C_CASC_OUT casc out {c_casc_out}
C_CASC_BASE casc base {c_casc_base}
C_BASE_BASEB base baseb {c_base_baseb}
C_IBIAS_BASEB ibias baseb {c_ibias_baseb}
C_G g vss {c_g}
C_S s vss {c_s}
C_CASC casc vss {c_casc}
C_OUT out vss {c_out}
C_BASE base vss {c_base}
C_IBIAS ibias vss {c_ibias}
C_BASEB baseb vss {c_baseb}
C_ILNA ilna vss {c_ilna}
.ends arete_lna_model
