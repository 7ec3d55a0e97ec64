* ----------------------------------------------------------------------------
* pc_ota.spice  folded-cascode integrator OTA with CMFB
* ----------------------------------------------------------------------------
* Fully differential folded cascode, NMOS input pair at vcmi, outputs at
* vcmo +- 50 mV (levels from pc_thr). The core's sizes are the rows of
* design/pdm/pc_ota.txt (ss, -40 C, 1.08 V, 60 mV overdrive); the CMFB tail
* and the bias strings were set afterwards on the circuit as built. igm, the
* constant-gm current (5 uA at tt, 27 C), sets the pair, sink and CMFB
* currents through the vbn diode, so the pair's gm*R and with it the
* integrator lag track R*C. The PMOS cascode bias runs mostly on iota, the
* flat V-to-I current: on igm alone its I*R drop would shrink at cold and
* leave the folding sources short of Vds. The NMOS cascode gates come from
* one-device boost amplifiers that hold each sink drain at a boost device's Vgs.
* The CMFB amplifier's diode output cmo is joined to cmi (the folding-source
* gates) in pc_top, so a stability deck can break the loop there.
.subckt pc_ota vdd vss en inp inn outp outn vcmo cmo cmi iota igm

* enable
xm_en_p   en_b en  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
xm_en_n   en_b en  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
* en low: vbn to vss, PMOS gates to vdd
xm_off_vbn  vbn        en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_off_cmo  cmo        en   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_off_vbp  vbp_diode  en   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_off_vbs  vbp_string en   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* en low: inputs and outputs to vss, so that start-up begins from one known
* state; long L keeps their leakage off the summing nodes at 125 C
xm_off_inp  inp  en_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_off_inn  inn  en_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_off_outp outp en_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xm_off_outn outn en_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* bias: igm down 3 units onto the vbn diode (row bias_diode)
xr_nbias1 igm        nbias_1  vss pc_runit
xr_nbias2 nbias_1    nbias_2  vss pc_runit
xr_nbias3 nbias_2    vbn      vss pc_runit
xm_bias   vbn  vbn  vss vss sg13_lv_nmos w=5.4u  l=1u ng=1
* boost-load bias: a PMOS diode on one flat finger (row pbias_diode)
xm_pbias_diode vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=1
xm_pbias_ref   vbp_diode vbf       vss vss sg13_lv_nmos w=5.4u l=1u ng=1
* PMOS cascode bias: its own diode, then 1/3 unit carrying copies of the flat
* and the constant-gm currents, then 1.5 units carrying the flat copy alone
* (row pbias_sink). The drop grows with temperature, so the folding node sits
* 25 mV higher at ss, -40 C, where the PMOS cascode binds at outp's high
* extreme, and moves -5 to +3 mV at 125 C, where each process corner binds in
* another device
xm_pbias_sdiode vbp_string vbp_string vdd vdd sg13_lv_pmos w=14.3u l=0.5u ng=1
xr_pbias1 vbp_string pbias_t      vss pc_runit
xr_pbias2 vbp_string pbias_t      vss pc_runit
xr_pbias3 vbp_string pbias_t      vss pc_runit
xr_pbias4 pbias_t    pbias_1      vss pc_runit
xr_pbias5 pbias_1    vbp_cascode  vss pc_runit
xr_pbias6 pbias_1    vbp_cascode  vss pc_runit
xm_pbias_gm    pbias_t     vbn vss vss sg13_lv_nmos w=5.4u l=1u ng=1
xm_pbias_sink  vbp_cascode vbf vss vss sg13_lv_nmos w=5.4u l=1u ng=1
* flat bias for the cascode branch: iota down 3 units onto its own diode
xr_fbias1 iota       fbias_1  vss pc_runit
xr_fbias2 fbias_1    fbias_2  vss pc_runit
xr_fbias3 fbias_2    vbf      vss pc_runit
xm_fbias  vbf  vbf  vss vss sg13_lv_nmos w=5.4u  l=1u ng=1
xm_off_vbf  vbf  en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* bias decoupling, 0.2 pF each
xc_nbias  igm   vss          cap_cmim w=11.5u l=11.5u
xc_fbias  iota  vss          cap_cmim w=11.5u l=11.5u
xc_pbias  vdd   vbp_cascode  cap_cmim w=11.5u l=11.5u

* input pair and tail (rows input, tail)
* inp steers current out of fold_n, so inp rising makes outn fall
xm_in_p   fold_n inp tail vss sg13_lv_nmos w=9.8u  l=0.5u ng=1
xm_in_n   fold_p inn tail vss sg13_lv_nmos w=9.8u  l=0.5u ng=1
xm_tail   tail   vbn vss  vss sg13_lv_nmos w=21.6u l=1u   ng=4

* folding sources, gate cmi (row fold_source)
xm_fold_p fold_p cmi vdd vdd sg13_lv_pmos w=49.8u l=0.5u ng=6
xm_fold_n fold_n cmi vdd vdd sg13_lv_pmos w=49.8u l=0.5u ng=6
* PMOS cascodes (row p_cascode)
xm_pcas_p outp vbp_cascode fold_p vdd sg13_lv_pmos w=38u l=0.5u ng=4
xm_pcas_n outn vbp_cascode fold_n vdd sg13_lv_pmos w=38u l=0.5u ng=4
* NMOS cascodes, gates from the boost amplifiers (row n_cascode)
xm_ncas_p outp ncg_p sink_p vss sg13_lv_nmos w=9.45u l=0.5u ng=1
xm_ncas_n outn ncg_n sink_n vss sg13_lv_nmos w=9.45u l=0.5u ng=1
* NMOS sinks (row n_sink)
xm_sink_p sink_p vbn vss vss sg13_lv_nmos w=21.6u l=1u ng=4
xm_sink_n sink_n vbn vss vss sg13_lv_nmos w=21.6u l=1u ng=4
* cascode gain boost: a one-device amplifier holds each sink drain near
* its Vgs; the plain cascode left the DC gain at 46 dB at slow. The loads
* are 7.5 um, not 8.3 um, because xm_pbias_ref runs at a higher Vds than the
* string sink that set vbp_diode before; at 7.5 um the split between sink and
* NMOS cascode at ff, 125 C is as it was
xm_boost_p  ncg_p sink_p    vss vss sg13_lv_nmos w=4.4u l=1u   ng=1
xm_boost_n  ncg_n sink_n    vss vss sg13_lv_nmos w=4.4u l=1u   ng=1
xm_bload_p  ncg_p vbp_diode vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1
xm_bload_n  ncg_n vbp_diode vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=1
xm_off_ncgp ncg_p en_b      vss vss sg13_lv_nmos w=1u   l=0.13u ng=1
xm_off_ncgn ncg_n en_b      vss vss sg13_lv_nmos w=1u   l=0.13u ng=1

* CMFB sense: 3 Mohm rhigh each side, bypassed by 60 fF, enough to hold
* the sense lag at the CMFB crossover; each output carries its bypass as load
xr_sense_p outp sense vss rhigh w=0.5u l=930u b=0
xr_sense_n outn sense vss rhigh w=0.5u l=930u b=0
xc_sense_p outp sense cap_cmim w=6.3u l=6.3u
xc_sense_n outn sense cap_cmim w=6.3u l=6.3u
* CMFB amplifier (rows cmfb_pair, cmfb_tail, cmfb_load)
* sense rising takes current from the cmo diode, cmo rises, the folding sources ease
xm_cm_ref   cmo        vcmo  cmfb_tail vss sg13_lv_nmos w=16.1u l=1u ng=2
xm_cm_sense cmfb_dump  sense cmfb_tail vss sg13_lv_nmos w=16.1u l=1u ng=2
* tail fingers 5.6 um, not the diode's 5.4 um. At ss, -40 C the tail runs at
* 0.26 V against the diode's 0.35 V and the folding sources at 0.20 V against
* their loads' 0.49 V, and on 5.4 um the CMFB pair had to unbalance for both:
* the output common mode sat 15 mV under vcmo. Now it sits 10 mV under at
* ss, -40 C and 1 mV under to 7 mV over at 125 C, where both shortfalls are
* smaller
xm_cm_tail  cmfb_tail  vbn   vss       vss sg13_lv_nmos w=33.6u l=1u ng=6
xm_cm_load  cmo        cmo   vdd       vdd sg13_lv_pmos w=24.9u l=0.5u ng=3
xm_cm_dump  cmfb_dump  cmfb_dump vdd   vdd sg13_lv_pmos w=24.9u l=0.5u ng=3

.ends pc_ota
