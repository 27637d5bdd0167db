* touchrx channel model: the leaf cells ref, core, tia and buf as Verilog-A modules, with
* the pins of the transistor cells. The fitted parameters come as .params from the model bench.

.subckt ref vdd vss en bt0 bt1 bt2 bt3 ibias_mon ib_core ib_tia ib_buf vref vcm
nref en bt3 bt2 bt1 bt0 ibias_mon ib_core ib_tia ib_buf vref vcm vdd vss ref_model
.model ref_model touchrx_ref ibias={ref_ibias} ibias_step={ref_ibias_step}
+ vref_ratio={ref_vref_ratio} vcm_ratio={ref_vcm_ratio} idle={ref_idle}
.ends

* two conveyors; B's Z+ drives zn and its Z- zp, and only B has the balance array
.subckt core vdd vss xa xb y ib bal0 bal1 bal2 bal3 bal4 sa sb zp zn
na xa y zp zn vss vss vss vss vss sa vdd vss conveyor_a
nb xb y zn zp bal4 bal3 bal2 bal1 bal0 sb vdd vss conveyor_b
* the bias input as a diode-connected load
rib vdd ib 50k
.model conveyor_a touchrx_conveyor rx={a_rx} lx={a_lx} tx={a_tx} gain_plus={a_gain_plus} gain_minus={a_gain_minus}
+ fn_plus={a_fn_plus} q_plus={a_q_plus} fn_minus={a_fn_minus} q_minus={a_q_minus}
+ a2_plus={a_a2_plus} a3_plus={a_a3_plus} a2_minus={a_a2_minus} a3_minus={a_a3_minus}
+ idle={core_idle}
.model conveyor_b touchrx_conveyor rx={b_rx} lx={b_lx} tx={b_tx} gain_plus={b_gain_plus} gain_minus={b_gain_minus}
+ fn_plus={b_fn_plus} q_plus={b_q_plus} fn_minus={b_fn_minus} q_minus={b_q_minus}
+ a2_plus={b_a2_plus} a3_plus={b_a3_plus} a2_minus={b_a2_minus} a3_minus={b_a3_minus}
+ balance_linear={b_balance_linear} balance_square={b_balance_square}
.ends

.subckt tia vdd vss inp inn outp outn vcm ib settle
ntia inp inn outp outn vcm settle vdd vss tia_model
rib vdd ib 50k
.model tia_model touchrx_tia rin={tia_rin} vin={tia_vin} rt={tia_rt} f0={tia_f0} q={tia_q} fp={tia_fp}
+ offset={tia_offset} idle={tia_idle}
.ends

.subckt buf vdd vss inp inn outp outn ib
nbuf inp inn outp outn vdd vss buf_model
rib vdd ib 50k
.model buf_model touchrx_buffer gain={buf_gain} pole_hz={buf_pole_hz} shift={buf_shift} idle={buf_idle}
.ends
