# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 22
batch = 1
seed = 1
tier = 1
area_um2 = 6.484500000000001
width_nm = 5895
height_nm = 1100
deck = 1
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 735
l1 = 160
l2 = 200
l3 = 310
l4 = 185
l5 = 280
w3 = 830
w5 = 1145

[violations]
hold_snm0 = -2.3445398342848964
hold_snm1 = -1.2802284430300586
read_held0 = -7.999827736357893
read_held1 = -7.982152476910374
write_t0 = 0.96
write_t1 = -0.9824935135178259
halfselect_held1 = -7.982152476928037
halfselect_duty = -0.8467069891691203
write_read_16x2 = 4.388162444477296

[nominal]

[nominal.tt]
write0_ns = 0.49338012149248556
write0_margin_mv = 417.8139857465305
write0_held_mv = 799.9990312884469
write1_ns = 0.6416242658434186
write1_margin_mv = 427.2077129205876
write1_held_mv = 799.8372564071524
margin_mv = 417.8139857465305
read0_ns = 15.032996838453272
read_held0_mv = 799.9990313449695
read_q0_mv = 56.31127914292694
read_held1_mv = 799.8372563800848
read_q1_mv = 799.9999322417397
halfselect_qb_mv = 93.1942349890286
halfselect_duty_max = 0.9993154583498836
halfselect_held1_mv = 799.8372564377252
snm0_mv = 405.0993063008301
snm1_mv = 247.44676807321596
leak_q1_pa = 0.0442716609899696
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 1.4348553316794457

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -338.8162444477296
write0_held_mv = 799.9992752693314
write1_ns = 0.5718859753377785
write1_margin_mv = 426.54438063642607
write1_held_mv = 799.5389611884859
margin_mv = -338.8162444477296
read0_ns = 42.125000000000014
read_held0_mv = 799.9992745357449
read_q0_mv = 52.77945321927685
read_held1_mv = 799.5389609596086
read_q1_mv = 799.9999486098235
halfselect_qb_mv = 90.62142299687832
halfselect_duty_max = 0.9987387387081981
halfselect_held1_mv = 799.5389609957775
snm0_mv = 401.57829504945283
snm1_mv = 247.23056543667732
leak_q1_pa = 0.01604424058887499
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.433314149469703

[nominal.ff]
write0_ns = 0.344320479207628
write0_margin_mv = 417.6898105451153
write0_held_mv = 799.9986421687416
write1_ns = 0.5928857055049264
write1_margin_mv = 411.2862073406646
write1_held_mv = 799.8493598238176
margin_mv = 411.2862073406646
read0_ns = 2.4924722736940055
read_held0_mv = 799.9986422426965
read_q0_mv = 60.835650555829574
read_held1_mv = 799.8493597652905
read_q1_mv = 799.9998612342828
halfselect_qb_mv = 97.27498030277457
halfselect_duty_max = 0.9994981857016683
halfselect_held1_mv = 799.8493598839009
snm0_mv = 410.2735086701872
snm1_mv = 245.0191881496355
leak_q1_pa = 0.1925315375878034
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.6059310467195327

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -129.5963663851224
write0_held_mv = 799.9827841280553
write1_ns = 0.4235925372368996
write1_margin_mv = 426.54972217610754
write1_held_mv = 799.9651180896002
margin_mv = -129.5963663851224
read0_ns = 42.125000000000014
read_held0_mv = 799.9827736357893
read_q0_mv = 43.35485587926919
read_held1_mv = 799.9651172240988
read_q1_mv = 799.9982010989669
halfselect_qb_mv = 93.46208902684339
halfselect_duty_max = 0.9965706989169121
halfselect_held1_mv = 799.9651191232412
snm0_mv = 294.45398342848966
snm1_mv = 188.02284430300585
leak_q1_pa = 0.28179476981027296
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5225624256598032

[nominal.fs]
write0_ns = 1.0882157351979842
write0_margin_mv = 410.250229819947
write0_held_mv = 799.9999448366108
write1_ns = 0.8753243241087034
write1_margin_mv = 397.0874273122629
write1_held_mv = 798.215248866987
margin_mv = 397.0874273122629
read0_ns = 10.338620847634672
read_held0_mv = 799.9999448388013
read_q0_mv = 55.512521817852154
read_held1_mv = 798.2152476910375
read_q1_mv = 799.9999962445612
halfselect_qb_mv = 95.65915721231774
halfselect_duty_max = 0.9994683675467968
halfselect_held1_mv = 798.2152476928037
snm0_mv = 432.02326623629915
snm1_mv = 212.96102169719853
leak_q1_pa = 0.011690735185476697
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.050103340346599065

[fault_snm1_mv]
tt = 188.41896056002048
ss = 202.60994880111386
ff = 165.677144365987
sf = 182.29259903589673
fs = 50.235323637972144
