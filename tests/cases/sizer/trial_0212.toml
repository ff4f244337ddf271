# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 212
batch = 13
seed = 1
tier = 1
area_um2 = 6.679200000000001
width_nm = 5520
height_nm = 1210
deck = 1
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 340
l4 = 160
l5 = 340
w3 = 470
w5 = 1140

[violations]
hold_snm0 = -1.9297133568449665
hold_snm1 = -1.362388891848151
read_held0 = -7.999480982604099
read_held1 = -7.982741444908146
write_t0 = 0.96
write_t1 = -0.9827620693892686
halfselect_held1 = -7.982741444927763
halfselect_duty = -0.84240937320888
write_read_16x2 = 3.9122046860744235

[nominal]

[nominal.tt]
write0_ns = 98.0
write0_margin_mv = -248.1910424198075
write0_held_mv = 799.9972953512709
write1_ns = 0.5931501137103368
write1_margin_mv = 424.30651032068647
write1_held_mv = 799.8545796367409
margin_mv = -248.1910424198075
read0_ns = 42.125000000000014
read_held0_mv = 799.9972950070517
read_q0_mv = 51.71258578423371
read_held1_mv = 799.8545796023237
read_q1_mv = 799.9999566577911
halfselect_qb_mv = 103.21455994794216
halfselect_duty_max = 0.9996408689767122
halfselect_held1_mv = 799.854579645381
snm0_mv = 361.9954696800324
snm1_mv = 261.70264548145735
leak_q1_pa = 0.02678330376492538
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8680961141098086

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -291.22046860744234
write0_held_mv = 799.9985485056067
write1_ns = 0.5342746766690709
write1_margin_mv = 423.3836518685793
write1_held_mv = 799.4903341941791
margin_mv = -291.22046860744234
read0_ns = 42.125000000000014
read_held0_mv = 799.998546558898
read_q0_mv = 50.409130699388136
read_held1_mv = 799.4903340453278
read_q1_mv = 799.9999380344541
halfselect_qb_mv = 98.48581687612216
halfselect_duty_max = 0.9996410617604852
halfselect_held1_mv = 799.4903340963785
snm0_mv = 371.93504859284684
snm1_mv = 253.81661230847612
leak_q1_pa = 0.017913235176107732
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 2.717530715038577

[nominal.ff]
write0_ns = 0.3494267860685376
write0_margin_mv = 419.8993762920476
write0_held_mv = 799.9935287026817
write1_ns = 0.5728780293813145
write1_margin_mv = 411.1936069280366
write1_held_mv = 799.8714142935266
margin_mv = 411.1936069280366
read0_ns = 2.8293355160576397
read_held0_mv = 799.9935290199791
read_q0_mv = 52.76656750050335
read_held1_mv = 799.871414270438
read_q1_mv = 799.999966016497
halfselect_qb_mv = 111.73823450452731
halfselect_duty_max = 0.9995954688638449
halfselect_held1_mv = 799.8714143092706
snm0_mv = 346.59082552786373
snm1_mv = 269.00980107750803
leak_q1_pa = 0.04224792750849405
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.1329624799011117

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -118.25028489766576
write0_held_mv = 799.948139069792
write1_ns = 0.400346475355434
write1_margin_mv = 423.18796032828055
write1_held_mv = 799.9722122597674
margin_mv = -118.25028489766576
read0_ns = 42.125000000000014
read_held0_mv = 799.9480982604099
read_q0_mv = 38.28445874675895
read_held1_mv = 799.9722116606489
read_q1_mv = 799.9988864041932
halfselect_qb_mv = 103.68044978108009
halfselect_duty_max = 0.996140937320888
halfselect_held1_mv = 799.9722130928153
snm0_mv = 252.97133568449664
snm1_mv = 196.2388891848151
leak_q1_pa = 0.14902363089485018
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.27634914236814734

[nominal.fs]
write0_ns = 0.9041949468254113
write0_margin_mv = 413.1380142994648
write0_held_mv = 799.9998603251322
write1_ns = 0.8618965305365691
write1_margin_mv = 398.1743481878416
write1_held_mv = 798.2741449090383
margin_mv = 398.1743481878416
read0_ns = 8.055222759545586
read_held0_mv = 799.9998603306792
read_q0_mv = 52.13029838206751
read_held1_mv = 798.2741444908146
read_q1_mv = 799.9999971024711
halfselect_qb_mv = 105.06931920649241
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.2741444927763
snm0_mv = 417.20218048964443
snm1_mv = 253.52243088851256
leak_q1_pa = 0.009196239230688068
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.039412456445065885

[fault_snm1_mv]
tt = 223.4511375414271
ss = 206.7328203255234
ff = 234.75597809639032
sf = 192.13594538845894
fs = 109.11351142003124
