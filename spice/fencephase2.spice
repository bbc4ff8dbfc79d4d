* fencephase2 top level

* load sizes of each stage
* Only one stage sits at its lossy mid codes in the sequential map, so each carries
* more range and peak loss than the single stage (about 9.5 and 9.8 dB alone).
* Stage A keeps L(63) below L(0) and stage B the reverse at every corner, so the
* pair's loss variation is about the larger stage's own, not plus |L(63) - L(0)|.
.param stage_a_l1=125p stage_a_c1=4.7u stage_a_l2=100p
.param stage_b_l1=210p stage_b_c1=4.9u stage_b_l2=110p

* interstage net
.subckt fp_interstage A B VSS

* TopMetal2 10 um wide and about 60 um long, as a pi section
.param interstage_r=0.1 interstage_l=25p interstage_c=4f
Cwire_a A VSS {interstage_c}
Rwire A wire {interstage_r}
Lwire wire B {interstage_l}
Cwire_b B VSS {interstage_c}

* DC return to VSS
* The net otherwise ends only on the DC blocks of both stages and floats. 10 kohm of
* rhigh costs 0.022 dB (0.033 dB at fast_hot, where rhigh is lowest), and its 0.2 fF
* to the body is small against the wire's 4 fF at each end.
Xreturn A VSS VSS rhigh w=0.5u l=3u m=1 b=0

.ends fp_interstage

.subckt fencephase2 RFIN RFOUT VDD VSS CODEA0 CODEA1 CODEA2 CODEA3 CODEA4 CODEA5
+ CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 VREFH VREFL VGB IBIASA IBIASB

* stages
Xstagea RFIN rfa VDD VSS CODEA0 CODEA1 CODEA2 CODEA3 CODEA4 CODEA5 VREFH VREFL VGB IBIASA fencephase
+ l1=stage_a_l1 c1=stage_a_c1 l2=stage_a_l2
Xstageb rfb RFOUT VDD VSS CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 VREFH VREFL VGB IBIASB fencephase
+ l1=stage_b_l1 c1=stage_b_c1 l2=stage_b_l2

* interstage wire and its DC return
Xinterstage rfa rfb VSS fp_interstage

.ends fencephase2
