* Choir analog top

.subckt choir_analog vdd vss bbi_p bbi_n bbq_p bbq_n lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
+ iref en bw0 bw1 bw2 bw3 rfp rfn ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den selq swap hold_a hold_b cmp_clk cmp_swap cmp_out

* Bias
xbias vdd vss iref en den nb nbdet vgdrv choir_bias

* I baseband: biquad, trim DAC into node 1, one follower pair a group
xbiquad_i vdd vss bbi_p bbi_n bi_p bi_n n1i_p n1i_n bw0 bw1 bw2 bw3 nb cmi1 cmi1 cmi2 cmi2 choir_biquad
xdac_i vdd vss ci0 ci1 ci2 ci3 ci4 ci5 n1i_p n1i_n nb den choir_trimdac
xfollow_ia vdd vss bi_p bi_n fia_p fia_n nb choir_follower
xfollow_ib vdd vss bi_p bi_n fib_p fib_n nb choir_follower
xfollow_ic vdd vss bi_p bi_n fic_p fic_n nb choir_follower

* Q baseband
xbiquad_q vdd vss bbq_p bbq_n bq_p bq_n n1q_p n1q_n bw0 bw1 bw2 bw3 nb cmq1 cmq1 cmq2 cmq2 choir_biquad
xdac_q vdd vss cq0 cq1 cq2 cq3 cq4 cq5 n1q_p n1q_n nb den choir_trimdac
xfollow_qa vdd vss bq_p bq_n fqa_p fqa_n nb choir_follower
xfollow_qb vdd vss bq_p bq_n fqb_p fqb_n nb choir_follower
xfollow_qc vdd vss bq_p bq_n fqc_p fqc_n nb choir_follower

* I networks in the LO's own frame, Q networks 90 degrees later
xhrm_i vss fia_p fia_n fib_p fib_n fic_p fic_n gia_p gia_n gib_p gib_n gic_p gic_n
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 choir_hrm
xhrm_q vss fqa_p fqa_n fqb_p fqb_n fqc_p fqc_n gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n
+ lo90 lo135 lo180 lo225 lo270 lo315 lo0 lo45 choir_hrm

* Coupling to the driver gates
xcouple_i vss vgdrv gia_p gia_n gib_p gib_n gic_p gic_n dia_p dia_n dib_p dib_n dic_p dic_n choir_couple
xcouple_q vss vgdrv gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_couple

* Driver and its loads
xdriver vss vcas rfp rfn dia_p dia_n dib_p dib_n dic_p dic_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_drv_array
xload vdd vss rfp rfn nb vcas choir_drv_load

* LO feedthrough detector and comparator
xdetector vdd vss rfp rfn lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 den selq swap hold_a hold_b nbdet
+ det_a det_b choir_detector
xcomparator vdd vss det_a det_b cmp_clk cmp_swap cmp_out choir_comparator

* Estimated wire loads between blocks
* Each LO pin runs to both networks and the detector (about 300 um of Metal3)
xwire_lo0 lo0 vss cparasitic C=40f
xwire_lo45 lo45 vss cparasitic C=40f
xwire_lo90 lo90 vss cparasitic C=40f
xwire_lo135 lo135 vss cparasitic C=40f
xwire_lo180 lo180 vss cparasitic C=40f
xwire_lo225 lo225 vss cparasitic C=40f
xwire_lo270 lo270 vss cparasitic C=40f
xwire_lo315 lo315 vss cparasitic C=40f
xwire_rfp rfp vss cparasitic C=60f
xwire_rfn rfn vss cparasitic C=60f
xwire_bip bi_p vss cparasitic C=15f
xwire_bin bi_n vss cparasitic C=15f
xwire_bqp bq_p vss cparasitic C=15f
xwire_bqn bq_n vss cparasitic C=15f
xwire_vgdrv vgdrv vss cparasitic C=30f
xwire_vcas vcas vss cparasitic C=30f
xwire_nb nb vss cparasitic C=50f
.ends choir_analog
