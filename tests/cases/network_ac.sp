* one side of the integrator network: feedback factor and load by AC analysis
.include network_ac.inc

* Each copy holds the whole side in one configuration. A closed switch is a
* 1 ohm resistor and an open switch is left out. The output is driven and a
* carries the op-amp input capacitance, so v(a)/v(out) is beta.
* rshunt gives the capacitor-only nodes a DC level. At 1 MHz, 1e15 ohm is ten
* orders above the reactance of 1 pF, so it does not show in the results.
.option rshunt=1e15

* references and input
vcm vcm 0 dc 0.75
vcmi vcmi 0 dc 0.45
vin in 0 dc 0.75

* hold (phi1)
vout_hold out_hold 0 dc 0.75 ac 1
cpo_hold out_hold 0 {cpo}
cpx_hold x_hold 0 {cpx}
cpa_hold a_hold 0 {cpa}
cin_hold a_hold 0 {cin}
coffset_hold x_hold a_hold {coffset}
rx_vcmi_hold x_hold vcmi 1

cu1_hold t1_hold b1_hold {cs}
cu2_hold t2_hold b2_hold {cs}
cu3_hold t3_hold b3_hold {2*cs}
rt1_vcmi_hold t1_hold vcmi 1
rt2_vcmi_hold t2_hold vcmi 1
rt3_vcmi_hold t3_hold vcmi 1
rb1_in_hold b1_hold in 1
rb2_in_hold b2_hold in 1
rb3_vcm_hold b3_hold vcm 1

cdummy1_hold td1_hold vcm {cs}
cdummy2_hold td2_hold vcm {cs}
rtd1_vcmi_hold td1_hold vcmi 1
rtd2_vcmi_hold td2_hold vcmi 1

cia_hold na_hold out_hold {cia}
rna_a_hold na_hold a_hold 1
cib_hold nb_hold nbo_hold {cib}

cd1_hold dx1_hold do1_hold {cd/2}
cd2_hold dx2_hold do2_hold {cd/2}
rdx1_vcmi_hold dx1_hold vcmi 1
rdx2_vcmi_hold dx2_hold vcmi 1
rdo1_vcm_hold do1_hold vcm 1
rdo2_vcm_hold do2_hold vcm 1

* normal phi2 at g1 = 2
vout_normal out_normal 0 dc 0.75 ac 1
cpo_normal out_normal 0 {cpo}
cpx_normal x_normal 0 {cpx}
cpa_normal a_normal 0 {cpa}
cin_normal a_normal 0 {cin}
coffset_normal x_normal a_normal {coffset}
cnext_normal out_normal vcm {cnext}

cu1_normal t1_normal b1_normal {cs}
cu2_normal t2_normal b2_normal {cs}
cu3_normal t3_normal b3_normal {2*cs}
rt1_x_normal t1_normal x_normal 1
rt2_x_normal t2_normal x_normal 1
rt3_x_normal t3_normal x_normal 1
rb1_vcm_normal b1_normal vcm 1
rb2_vcm_normal b2_normal vcm 1
rb3_vcm_normal b3_normal vcm 1

cdummy1_normal td1_normal vcm {cs}
cdummy2_normal td2_normal vcm {cs}
rtd1_vcmi_normal td1_normal vcmi 1
rtd2_vcmi_normal td2_normal vcmi 1

cia_normal na_normal out_normal {cia}
rna_x_normal na_normal x_normal 1
cib_normal nb_normal nbo_normal {cib}
rnb_x_normal nb_normal x_normal 1
rnbo_out_normal nbo_normal out_normal 1

cd1_normal dx1_normal do1_normal {cd/2}
cd2_normal dx2_normal do2_normal {cd/2}
rdx1_x_normal dx1_normal x_normal 1
rdx2_x_normal dx2_normal x_normal 1
rdo1_out_normal do1_normal out_normal 1
rdo2_out_normal do2_normal out_normal 1

* first doubling phi2 from g1 = 2
vout_double out_double 0 dc 0.75 ac 1
cpo_double out_double 0 {cpo}
cpx_double x_double 0 {cpx}
cpa_double a_double 0 {cpa}
cin_double a_double 0 {cin}
coffset_double x_double a_double {coffset}
cnext_double out_double vcm {cnext}

* u3 sampled vcm and carries no charge, so it stays at vcmi
cu1_double t1_double b1_double {cs}
cu2_double t2_double b2_double {cs}
cu3_double t3_double b3_double {2*cs}
rt1_x_double t1_double x_double 1
rt2_x_double t2_double x_double 1
rt3_vcmi_double t3_double vcmi 1
rb1_vcm_double b1_double vcm 1
rb2_vcm_double b2_double vcm 1
rb3_vcm_double b3_double vcm 1

cdummy1_double td1_double vcm {cs}
cdummy2_double td2_double vcm {cs}
rtd1_vcmi_double td1_double vcmi 1
rtd2_vcmi_double td2_double vcmi 1

* CIb leaves the feedback and dumps its charge onto x
cia_double na_double out_double {cia}
rna_x_double na_double x_double 1
cib_double nb_double nbo_double {cib}
rnb_x_double nb_double x_double 1
rnbo_vcm_double nbo_double vcm 1

cd1_double dx1_double do1_double {cd/2}
cd2_double dx2_double do2_double {cd/2}
rdx1_x_double dx1_double x_double 1
rdo1_out_double do1_double out_double 1
rdx2_vcmi_double dx2_double vcmi 1
rdo2_vcm_double do2_double vcm 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)

* The source current flows into its positive node, so the current into the
* network is its negative.
let beta_hold = real(v(a_hold)/v(out_hold))
let beta_normal = real(v(a_normal)/v(out_normal))
let beta_double = real(v(a_double)/v(out_double))
let load_hold_ff = 1e15*imag(-i(vout_hold)/v(out_hold))/omega
let load_normal_ff = 1e15*imag(-i(vout_normal)/v(out_normal))/omega
let load_double_ff = 1e15*imag(-i(vout_double)/v(out_double))/omega

echo "beta_hold = $&beta_hold"
echo "load_hold_ff = $&load_hold_ff"
echo "beta_normal = $&beta_normal"
echo "load_normal_ff = $&load_normal_ff"
echo "beta_double = $&beta_double"
echo "load_double_ff = $&load_double_ff"
.endc
.end
