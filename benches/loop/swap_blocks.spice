* ============================================================================
* swap_blocks.spice   Stand-ins for the loop's block-by-block swap
* ============================================================================

* ----------------------------------------------------------------------------
* adler_osc: oscillator as a phase equation at the second harmonic
* ----------------------------------------------------------------------------

* phi is the phase of I against half the forwarded clock, in rad. inj and the
* fine bits are 0 to 1 V levels from a dac_bridge. The outputs swing between
* low and high, and sharpness sets the edge (2.2 gives the 5.3 V/ns
* differential slope of the ilo at tt, 20 a CMOS-like edge).

* The phase current is held at zero until the transient starts. phi has no
* DC solution, and a wandering phi kept the operating point of a deck with
* kit inverters on the outputs from converging.
.subckt adler_osc inj fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ osc_ip osc_in osc_qp osc_qn
+ params: f_ref=1.2e9 f_centre=0.6e9 detune=0.004 fine_step=0.0005
+ lock_range=0.015 inj_phase=0 low=0 high=1.2 sharpness=20

bcode code 0 v = v(fine7)*128 + v(fine6)*64 + v(fine5)*32 + v(fine4)*16
+              + v(fine3)*8 + v(fine2)*4 + v(fine1)*2 + v(fine0)
bdphi 0 phi i = (time > 0 ? 1 : 0) * (6.283185307*f_centre*(detune + fine_step*(v(code) - 128))
+             - v(inj)*6.283185307*f_centre*lock_range*sin(2*v(phi) - inj_phase))
cphi  phi 0 1
rphi  phi 0 1e12

bip osc_ip 0 v = (high + low)/2 + (high - low)/2
+              * tanh(sharpness*sin(3.141592654*f_ref*time + v(phi)))
bin osc_in 0 v = (high + low)/2 - (high - low)/2
+              * tanh(sharpness*sin(3.141592654*f_ref*time + v(phi)))
bqp osc_qp 0 v = (high + low)/2 + (high - low)/2
+              * tanh(sharpness*sin(3.141592654*f_ref*time + v(phi) - 1.570796327))
bqn osc_qn 0 v = (high + low)/2 - (high - low)/2
+              * tanh(sharpness*sin(3.141592654*f_ref*time + v(phi) - 1.570796327))
.ends adler_osc

* ----------------------------------------------------------------------------
* injector_load: input network of the ilo's injector on rx_p and rx_n
* ----------------------------------------------------------------------------

* Same switches, keepers, coupling capacitors and gate ties as the ilo. The
* injector PMOS pair has source and drain on vdd, so only its gate loads the
* coupling, and gate_cm comes from an rppd divider instead of the replica.
.subckt injector_load rx_p rx_n inj_en vdd vss
xmen_invp inj_enb inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmen_invn inj_enb inj_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* switches and keepers
xmsw_np rx_p inj_en  cpl_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmsw_pp rx_p inj_enb cpl_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmsw_nn rx_n inj_en  cpl_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmsw_pn rx_n inj_enb cpl_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xrkeep_p rx_p cpl_p vss rppd w=0.5e-6 l=77e-6 m=1 b=0
xrkeep_n rx_n cpl_n vss rppd w=0.5e-6 l=77e-6 m=1 b=0

* coupling and gates
xcc_p cpl_p inj_gp cap_cmim w=11e-6 l=11e-6 m=1
xcc_n cpl_n inj_gn cap_cmim w=11e-6 l=11e-6 m=1
xrg_p gate_cm inj_gp vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xrg_n gate_cm inj_gn vss rppd w=0.5e-6 l=38e-6 m=1 b=0
xminj_p vdd inj_gp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xminj_n vdd inj_gn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmtie_p inj_gp inj_enb gate_cm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmtie_n inj_gn inj_enb gate_cm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cw_injp inj_gp vss 3f
cw_injn inj_gn vss 3f

* gate bias
xrcm_top vdd gate_cm vss rppd w=0.5e-6 l=40e-6 m=1 b=0
xrcm_bot gate_cm vss vss rppd w=0.5e-6 l=40e-6 m=1 b=0
.ends injector_load
