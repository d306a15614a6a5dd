* ============================================================================
* behavioural.sp  behavioural loop blocks on the transistor blocks' ports
* ============================================================================
* The Verilog-A modules come from build/osdi (make osdi).

* ---------------------------------------------------------------- PFD
.subckt pfd_model ref fb hold up dn miss vdd vss treset=150p tslave=40p tlead=0.3n twait=1.53n window=0
npfd ref fb hold up dn miss vdd vss pfd_behaviour
.model pfd_behaviour pfd_va treset={treset} tslave={tslave} tlead={tlead} twait={twait}
+ window={window}
.ends

* ---------------------------------------------------------------- pump and bias
.subckt cp_model up dn en out ibias code2 code1 code0 vdd vss bleed=0.05
ncp up dn en out ibias code2 code1 code0 vdd vss cp_behaviour
.model cp_behaviour cp_va bleed={bleed}
.ends

.subckt cp_bias_model en ibias vdd vss current=25u
nbias en ibias vdd vss cp_bias_behaviour
.model cp_bias_behaviour cp_bias_va current={current}
.ends

* ---------------------------------------------------------------- filter
.subckt lpf_model in vctrl preset sel1 sel0 vdd vss r1=12k c1=60p c2=0.6p r3=14k c3=1.1p
+ low=0.268 mid=0.501 high=0.733
nlpf in vctrl n1 preset sel1 sel0 vdd vss lpf_behaviour
.model lpf_behaviour lpf_va r1={r1} c1={c1} c2={c2} r3={r3} c3={c3} low={low} mid={mid} high={high}
.ends

* ---------------------------------------------------------------- oscillator and divider
.subckt vco_div_model vctrl e6 e5 e4 e3 e2 e1 e0 c3 c2 c1 c0 fb phase vdd vss
+ f0=3.6e9 v0=0.6 k1=140e6 k2=0 k3=0 fnom=3.6e9 latency=0 lead=15 trise=50p cv0=0 cvk=0
nvco vctrl e6 e5 e4 e3 e2 e1 e0 c3 c2 c1 c0 fb phase vdd vss vco_div_behaviour
.model vco_div_behaviour vco_div f0={f0} v0={v0} k1={k1} k2={k2} k3={k3} fnom={fnom}
+ latency={latency} lead={lead} trise={trise} cv0={cv0} cvk={cvk}
.ends
