.subckt deskew in inb code5 code4 code3 code2 code1 code0 out outb vdd vss
xnt1a t1b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt1b t1b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt1c t1b code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt1a t1x code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt1b t1y code4 t1x vdd sg13_lv_pmos w=0.6u l=0.13u
xpt1c t1b code3 t1y vdd sg13_lv_pmos w=0.6u l=0.13u
xnt1 t1 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt1 t1 t1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt2a t2b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt2b t2b code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt2a t2x code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt2b t2b code4 t2x vdd sg13_lv_pmos w=0.6u l=0.13u
xnt2 t2 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt2 t2 t2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt3a t3b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt3b t3b code4 t3x vss sg13_lv_nmos w=0.3u l=0.13u
xnt3c t3x code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt3a t3y code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt3b t3b code4 t3y vdd sg13_lv_pmos w=0.6u l=0.13u
xpt3c t3b code3 t3y vdd sg13_lv_pmos w=0.6u l=0.13u
xnt3 t3 t3b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt3 t3 t3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt4a t4b code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt4a t4b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt4 t4 t4b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt4 t4 t4b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt5a t5b code5 t5x vss sg13_lv_nmos w=0.3u l=0.13u
xnt5b t5x code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnt5c t5x code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt5a t5b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt5b t5y code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt5c t5b code3 t5y vdd sg13_lv_pmos w=0.6u l=0.13u
xnt5 t5 t5b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt5 t5 t5b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt6a t6b code5 t6x vss sg13_lv_nmos w=0.3u l=0.13u
xnt6b t6x code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt6a t6b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt6b t6b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt6 t6 t6b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt6 t6 t6b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt7a t7b code5 t7x vss sg13_lv_nmos w=0.3u l=0.13u
xnt7b t7x code4 t7y vss sg13_lv_nmos w=0.3u l=0.13u
xnt7c t7y code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt7a t7b code5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt7b t7b code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpt7c t7b code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnt7 t7 t7b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpt7 t7 t7b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnp1 p1 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp1 p1 in vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp2 p2 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp2 p2 p1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp3 p3 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp3 p3 p2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp4 p4 p3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp4 p4 p3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp5 p5 p4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp5 p5 p4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp6 p6 p5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp6 p6 p5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp7 p7 p6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp7 p7 p6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp8 p8 p7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp8 p8 p7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp9 p9 p8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp9 p9 p8 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp10 p10 p9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp10 p10 p9 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp11 p11 p10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp11 p11 p10 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp12 p12 p11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp12 p12 p11 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp13 p13 p12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp13 p13 p12 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp14 p14 p13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp14 p14 p13 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp15 p15 p14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp15 p15 p14 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp16 p16 p15 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp16 p16 p15 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp17 p17 p16 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpp17 p17 p16 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnp18 out p17 vss vss sg13_lv_nmos w=1.0u l=0.13u
xpp18 out p17 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xcp1t1 p1 bp1t1 cap_cmim w=1.14u l=1.14u m=8
xsp1t1 bp1t1 t1 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp1t1 bp1t1 vss 0.5f
xcp2t1 p2 bp2t1 cap_cmim w=1.14u l=1.14u m=8
xsp2t1 bp2t1 t1 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp2t1 bp2t1 vss 0.5f
xcp3t2 p3 bp3t2 cap_cmim w=1.14u l=1.14u m=8
xsp3t2 bp3t2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp3t2 bp3t2 vss 0.5f
xcp4t2 p4 bp4t2 cap_cmim w=1.14u l=1.14u m=8
xsp4t2 bp4t2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp4t2 bp4t2 vss 0.5f
xcp5t3 p5 bp5t3 cap_cmim w=1.14u l=1.14u m=8
xsp5t3 bp5t3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp5t3 bp5t3 vss 0.5f
xcp6t3 p6 bp6t3 cap_cmim w=1.14u l=1.14u m=8
xsp6t3 bp6t3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp6t3 bp6t3 vss 0.5f
xcp7t4 p7 bp7t4 cap_cmim w=1.14u l=1.14u m=8
xsp7t4 bp7t4 t4 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp7t4 bp7t4 vss 0.5f
xcp8t4 p8 bp8t4 cap_cmim w=1.14u l=1.14u m=8
xsp8t4 bp8t4 t4 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp8t4 bp8t4 vss 0.5f
xcp9t5 p9 bp9t5 cap_cmim w=1.14u l=1.14u m=8
xsp9t5 bp9t5 t5 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp9t5 bp9t5 vss 0.5f
xcp10t5 p10 bp10t5 cap_cmim w=1.14u l=1.14u m=8
xsp10t5 bp10t5 t5 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp10t5 bp10t5 vss 0.5f
xcp11t6 p11 bp11t6 cap_cmim w=1.14u l=1.14u m=8
xsp11t6 bp11t6 t6 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp11t6 bp11t6 vss 0.5f
xcp12t6 p12 bp12t6 cap_cmim w=1.14u l=1.14u m=8
xsp12t6 bp12t6 t6 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp12t6 bp12t6 vss 0.5f
xcp13t7 p13 bp13t7 cap_cmim w=1.14u l=1.14u m=8
xsp13t7 bp13t7 t7 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp13t7 bp13t7 vss 0.5f
xcp14t7 p14 bp14t7 cap_cmim w=1.14u l=1.14u m=8
xsp14t7 bp14t7 t7 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwp14t7 bp14t7 vss 0.5f
xcp15code2 p15 bp15code2 cap_cmim w=1.14u l=1.14u m=4
xsp15code2 bp15code2 code2 vss vss sg13_lv_nmos w=1.2u l=0.13u
cwp15code2 bp15code2 vss 0.5f
xcp15code1 p15 bp15code1 cap_cmim w=1.14u l=1.14u m=2
xsp15code1 bp15code1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u
cwp15code1 bp15code1 vss 0.5f
xcp15code0 p15 bp15code0 cap_cmim w=1.14u l=1.14u m=1
xsp15code0 bp15code0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
cwp15code0 bp15code0 vss 0.5f
xcp16code2 p16 bp16code2 cap_cmim w=1.14u l=1.14u m=4
xsp16code2 bp16code2 code2 vss vss sg13_lv_nmos w=1.2u l=0.13u
cwp16code2 bp16code2 vss 0.5f
xcp16code1 p16 bp16code1 cap_cmim w=1.14u l=1.14u m=2
xsp16code1 bp16code1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u
cwp16code1 bp16code1 vss 0.5f
xcp16code0 p16 bp16code0 cap_cmim w=1.14u l=1.14u m=1
xsp16code0 bp16code0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
cwp16code0 bp16code0 vss 0.5f
xnn1 n1 inb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn1 n1 inb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn2 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn2 n2 n1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn3 n3 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn3 n3 n2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn4 n4 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn4 n4 n3 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn5 n5 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn5 n5 n4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn6 n6 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn6 n6 n5 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn7 n7 n6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn7 n7 n6 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn8 n8 n7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn8 n8 n7 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn9 n9 n8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn9 n9 n8 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn10 n10 n9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn10 n10 n9 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn11 n11 n10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn11 n11 n10 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn12 n12 n11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn12 n12 n11 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn13 n13 n12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn13 n13 n12 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn14 n14 n13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn14 n14 n13 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn15 n15 n14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn15 n15 n14 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn16 n16 n15 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn16 n16 n15 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn17 n17 n16 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpn17 n17 n16 vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnn18 outb n17 vss vss sg13_lv_nmos w=1.0u l=0.13u
xpn18 outb n17 vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xcn1t1 n1 bn1t1 cap_cmim w=1.14u l=1.14u m=8
xsn1t1 bn1t1 t1 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn1t1 bn1t1 vss 0.5f
xcn2t1 n2 bn2t1 cap_cmim w=1.14u l=1.14u m=8
xsn2t1 bn2t1 t1 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn2t1 bn2t1 vss 0.5f
xcn3t2 n3 bn3t2 cap_cmim w=1.14u l=1.14u m=8
xsn3t2 bn3t2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn3t2 bn3t2 vss 0.5f
xcn4t2 n4 bn4t2 cap_cmim w=1.14u l=1.14u m=8
xsn4t2 bn4t2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn4t2 bn4t2 vss 0.5f
xcn5t3 n5 bn5t3 cap_cmim w=1.14u l=1.14u m=8
xsn5t3 bn5t3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn5t3 bn5t3 vss 0.5f
xcn6t3 n6 bn6t3 cap_cmim w=1.14u l=1.14u m=8
xsn6t3 bn6t3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn6t3 bn6t3 vss 0.5f
xcn7t4 n7 bn7t4 cap_cmim w=1.14u l=1.14u m=8
xsn7t4 bn7t4 t4 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn7t4 bn7t4 vss 0.5f
xcn8t4 n8 bn8t4 cap_cmim w=1.14u l=1.14u m=8
xsn8t4 bn8t4 t4 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn8t4 bn8t4 vss 0.5f
xcn9t5 n9 bn9t5 cap_cmim w=1.14u l=1.14u m=8
xsn9t5 bn9t5 t5 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn9t5 bn9t5 vss 0.5f
xcn10t5 n10 bn10t5 cap_cmim w=1.14u l=1.14u m=8
xsn10t5 bn10t5 t5 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn10t5 bn10t5 vss 0.5f
xcn11t6 n11 bn11t6 cap_cmim w=1.14u l=1.14u m=8
xsn11t6 bn11t6 t6 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn11t6 bn11t6 vss 0.5f
xcn12t6 n12 bn12t6 cap_cmim w=1.14u l=1.14u m=8
xsn12t6 bn12t6 t6 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn12t6 bn12t6 vss 0.5f
xcn13t7 n13 bn13t7 cap_cmim w=1.14u l=1.14u m=8
xsn13t7 bn13t7 t7 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn13t7 bn13t7 vss 0.5f
xcn14t7 n14 bn14t7 cap_cmim w=1.14u l=1.14u m=8
xsn14t7 bn14t7 t7 vss vss sg13_lv_nmos w=2.4u l=0.13u
cwn14t7 bn14t7 vss 0.5f
xcn15code2 n15 bn15code2 cap_cmim w=1.14u l=1.14u m=4
xsn15code2 bn15code2 code2 vss vss sg13_lv_nmos w=1.2u l=0.13u
cwn15code2 bn15code2 vss 0.5f
xcn15code1 n15 bn15code1 cap_cmim w=1.14u l=1.14u m=2
xsn15code1 bn15code1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u
cwn15code1 bn15code1 vss 0.5f
xcn15code0 n15 bn15code0 cap_cmim w=1.14u l=1.14u m=1
xsn15code0 bn15code0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
cwn15code0 bn15code0 vss 0.5f
xcn16code2 n16 bn16code2 cap_cmim w=1.14u l=1.14u m=4
xsn16code2 bn16code2 code2 vss vss sg13_lv_nmos w=1.2u l=0.13u
cwn16code2 bn16code2 vss 0.5f
xcn16code1 n16 bn16code1 cap_cmim w=1.14u l=1.14u m=2
xsn16code1 bn16code1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u
cwn16code1 bn16code1 vss 0.5f
xcn16code0 n16 bn16code0 cap_cmim w=1.14u l=1.14u m=1
xsn16code0 bn16code0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
cwn16code0 bn16code0 vss 0.5f
.ends deskew

