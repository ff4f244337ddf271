# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer extract tests/cases/sizer/trial_0217.toml --jobs 8 --folder build/sizer)
trial = 217
batch = 13
seed = 1
tier = 2
area_um2 = 5.1253
width_nm = 4790
height_nm = 1070
deck = 2
place = 1
refused = "tier 3: write_t0@ss: 1 of 240 copies miss; write_read_16x2@ss: 1 of 240 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 210
l2 = 275
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 441.1570010995294
misses = 0
mean = 460.4045298690362
sigma = 10.603284411270256

[screen.rows."hold_snm1@ss"]
worst = 207.47805416527868
misses = 0
mean = 237.62283305574599
sigma = 11.079278067877143

[screen.rows."read_held0@ss"]
worst = 799.9997704176245
misses = 0
mean = 799.9998730574524
sigma = 4.10924320329347e-05

[screen.rows."read_held1@ss"]
worst = 798.9373804684756
misses = 0
mean = 799.3456618298094
sigma = 0.18900747677247198

[screen.rows."write_t0@ss"]
worst = 0.75323053738874
misses = 0
mean = 0.5807818736550169
sigma = 0.0795345187103859

[screen.rows."write_t1@ss"]
worst = 0.7949716176236592
misses = 0
mean = 0.7389646108769791
sigma = 0.025922671298617347

[screen.rows."halfselect_held1@ss"]
worst = 798.9373805225033
misses = 0
mean = 799.3456618397681
sigma = 0.18900745661208593

[screen.rows."halfselect_duty@ss"]
worst = 0.9958115182816982
misses = 0
mean = 0.9987069387764981
sigma = 0.0009139524985345767
edge = 0.9959650812808943

[screen.rows."write_read_16x2@ss"]
worst = 415.22461931584456
misses = 0
mean = 416.1657126308598
sigma = 0.4707583852397954
read0_ns_mean = 6.613409403825208
read0_ns_sigma = 3.691507020707287
edge = 17.68793046594707

[violations]
hold_snm0 = -3.2760048966251545
hold_snm1 = -0.24053399287894492
read_held0 = -7.9999782596941165
read_held1 = -7.947896761304406
write_t0 = -0.9850710822815861
write_t1 = -0.9842252311588143
halfselect_held1 = -7.947896801088344
halfselect_duty = -0.13799300132691816
write_read_16x2 = -2.961168198342173

[nominal]

[nominal.tt]
write0_ns = 0.38520586671553403
write0_margin_mv = 417.7090589662065
write0_held_mv = 799.9998651438448
write1_ns = 0.6330229009090544
write1_margin_mv = 424.1823807819578
write1_held_mv = 799.7589591317285
margin_mv = 417.7090589662065
read0_ns = 3.201157005805726
read_held0_mv = 799.9998651489287
read_q0_mv = 59.03980142294008
read_held1_mv = 799.7589590437619
read_q1_mv = 799.999940829887
halfselect_qb_mv = 81.85891944694926
halfselect_duty_max = 0.9985904144123197
halfselect_held1_mv = 799.7589590765438
snm0_mv = 465.00253719780034
snm1_mv = 218.52243218968286
leak_q1_pa = 0.09870925236098402
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 3.199348338552266

[nominal.ss]
write0_ns = 0.5682075167744713
write0_margin_mv = 416.2320649679232
write0_held_mv = 799.9998659231774
write1_ns = 0.7301707882426456
write1_margin_mv = 423.5810006700017
write1_held_mv = 799.4459993921479
margin_mv = 416.2320649679232
read0_ns = 5.054307135708129
read_held0_mv = 799.999865928211
read_q0_mv = 53.567681833874786
read_held1_mv = 799.4459996193394
read_q1_mv = 799.999957907497
halfselect_qb_mv = 82.00571078931273
halfselect_duty_max = 0.9994517536833882
halfselect_held1_mv = 799.4459996442555
snm0_mv = 460.65857461837425
snm1_mv = 240.85920695568723
leak_q1_pa = 0.029645340002271148
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 4.496094713475294

[nominal.ff]
write0_ns = 0.25662429166881395
write0_margin_mv = 417.23486536878846
write0_held_mv = 799.9998502900008
write1_ns = 0.5819034379473038
write1_margin_mv = 409.3556572738689
write1_held_mv = 799.7288889743178
margin_mv = 409.3556572738689
read0_ns = 2.1449396218466887
read_held0_mv = 799.9998502957297
read_q0_mv = 64.29817661392347
read_held1_mv = 799.7288888958382
read_q1_mv = 799.9998862067338
halfselect_qb_mv = 83.37607909020426
halfselect_duty_max = 0.9969185730442405
halfselect_held1_mv = 799.7288889553777
snm0_mv = 464.0138920754036
snm1_mv = 185.49446814686954
leak_q1_pa = 0.44423557714334816
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 1.3980884982324921

[nominal.sf]
write0_ns = 0.21214937113902543
write0_margin_mv = 417.5890670897391
write0_held_mv = 799.9978259128046
write1_ns = 0.5636048479362188
write1_margin_mv = 423.17804929169887
write1_held_mv = 799.9509630209909
margin_mv = 417.5890670897391
read0_ns = 1.6007748858343405
read_held0_mv = 799.9978259694117
read_q0_mv = 42.705179229364624
read_held1_mv = 799.9509617823223
read_q1_mv = 799.9979602869288
halfselect_qb_mv = 81.31514947986636
halfselect_duty_max = 0.9985447907820344
halfselect_held1_mv = 799.9509630470294
snm0_mv = 396.9028164637621
snm1_mv = 201.831586586322
leak_q1_pa = 0.6950865664295813
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 1.2889739665556574

[nominal.fs]
write0_ns = 0.7464458859206928
write0_margin_mv = 409.96176281802275
write0_held_mv = 799.9999908409033
write1_ns = 0.7887384420592838
write1_margin_mv = 396.1168198342173
write1_held_mv = 794.7896762235405
margin_mv = 396.1168198342173
read0_ns = 7.564683997727656
read_held0_mv = 799.9999908410625
read_q0_mv = 53.26923705113307
read_held1_mv = 794.7896761304406
read_q1_mv = 799.9999973292231
halfselect_qb_mv = 220.41489361702145
halfselect_duty_max = 0.9256993001326919
halfselect_held1_mv = 794.7896801088344
snm0_mv = 387.60048966251543
snm1_mv = 84.05339928789449
leak_q1_pa = 0.02514330791776672
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.10775744160283426

[fault_snm1_mv]
tt = 181.105352813507
ss = 211.58076590333948
ff = 144.46960944762623
sf = 199.40905607156148
fs = 32.11339952978115

[tier3]
copies = 240
seed = 1001
passed = false
corners = ["ss"]
reasons = ["write_t0@ss: 1 of 240 copies miss", "write_read_16x2@ss: 1 of 240 copies miss"]

[tier3.rows]

[tier3.rows."hold_snm0@ss"]
worst = 424.4742214890761
misses = 0
mean = 458.6163493322542
sigma = 11.93149181751851

[tier3.rows."hold_snm1@ss"]
worst = 209.25743627759223
misses = 0
mean = 240.06706763382616
sigma = 12.402365673866024

[tier3.rows."read_held0@ss"]
worst = 799.9995546221456
misses = 0
mean = 799.999854461595
sigma = 5.279210600957918e-05

[tier3.rows."read_held1@ss"]
worst = 798.4355951537075
misses = 0
mean = 799.4268415849325
sigma = 0.17816105155689374

[tier3.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 0.9982458037403329
sigma = 6.288268629152385

[tier3.rows."write_t1@ss"]
worst = 0.857874621609696
misses = 0
mean = 0.7309070744211882
sigma = 0.02628442626601298

[tier3.rows."halfselect_held1@ss"]
worst = 798.4355951661685
misses = 0
mean = 799.4268415984709
sigma = 0.178161105064492

[tier3.rows."halfselect_duty@ss"]
worst = 0.9966555181890726
misses = 0
mean = 0.9989159859406451
sigma = 0.0007610593991533388
edge = 0.9966328077431851

[tier3.rows."write_read_16x2@ss"]
worst = -140.76165804957284
misses = 1
mean = 413.08217193438423
sigma = 37.55385370670883

[tier3.rows."hold_snm0_mc@ss"]
value = 0.02601628100457119

[tier3.rows."hold_snm0_mc_mean@ss"]
value = 458.6163493322542

[tier3.rows."hold_snm1_mc@ss"]
value = 0.05166208674978831

[tier3.rows."hold_snm1_mc_mean@ss"]
value = 240.06706763382616

[tier4]
passed = true
write_recovery_ns = 5.0

[tier4.write_read_margin_mv]
tt = 420.38
ss = 419.46
ff = 415.42
sf = 421.0
fs = 402.49

[tier4.extracted]

[tier4.extracted.tt]
snm0_mv = 463.18
snm1_mv = 222.83
snm0_search_mv = 463.18
snm1_search_mv = 222.83
snm_gap_mv = 0.0044898
read_held0_mv = 800.0
read_bump_mv = 59.831
read_held1_mv = 799.8
write0_ns = 0.2616
write1_ns = 0.15255
halfselect_held1_mv = 799.8
halfselect_qb_mv = 81.014
halfselect_duty_max = 0.99836
leak_q0_pa = 0.57669
leak_q1_pa = 0.097973
peer_snm0_mv = 345.02
peer_snm1_mv = 345.02
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.58564
peer_write1_ns = 0.57927
peer_leak_pa = 0.030356
leak_ratio_q1 = 3.2275
area_5t_um2 = 5.1253
area_6t_um2 = 3.7536
area_ratio = 1.3654

[tier4.extracted.ss]
snm0_mv = 462.59
snm1_mv = 237.26
snm0_search_mv = 462.58
snm1_search_mv = 237.25
snm_gap_mv = 0.006111
read_held0_mv = 800.0
read_bump_mv = 56.562
read_held1_mv = 799.33
write0_ns = 0.41278
write1_ns = 0.22784
halfselect_held1_mv = 799.33
halfselect_qb_mv = 82.14
halfselect_duty_max = 0.99697
leak_q0_pa = 0.16878
leak_q1_pa = 0.029084
peer_snm0_mv = 347.93
peer_snm1_mv = 347.93
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 1.7701
peer_write1_ns = 1.7503
peer_leak_pa = 0.0062001
leak_ratio_q1 = 4.6908
area_5t_um2 = 5.1253
area_6t_um2 = 3.7536
area_ratio = 1.3654

[tier4.extracted.ff]
snm0_mv = 461.19
snm1_mv = 199.53
snm0_search_mv = 461.2
snm1_search_mv = 199.53
snm_gap_mv = 0.0039194
read_held0_mv = 800.0
read_bump_mv = 65.083
read_held1_mv = 799.89
write0_ns = 0.17794
write1_ns = 0.10713
halfselect_held1_mv = 799.89
halfselect_qb_mv = 82.524
halfselect_duty_max = 0.99792
leak_q0_pa = 1.9977
leak_q1_pa = 0.44179
peer_snm0_mv = 341.74
peer_snm1_mv = 341.74
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.28073
peer_write1_ns = 0.2788
peer_leak_pa = 0.31733
leak_ratio_q1 = 1.3922
area_5t_um2 = 5.1253
area_6t_um2 = 3.7536
area_ratio = 1.3654

[tier4.extracted.sf]
snm0_mv = 377.22
snm1_mv = 202.84
snm0_search_mv = 377.21
snm1_search_mv = 202.81
snm_gap_mv = 0.034743
read_held0_mv = 800.0
read_bump_mv = 69.365
read_held1_mv = 799.97
write0_ns = 0.15429
write1_ns = 0.1031
halfselect_held1_mv = 799.97
halfselect_qb_mv = 80.534
halfselect_duty_max = 0.99874
leak_q0_pa = 3.625
leak_q1_pa = 0.69408
peer_snm0_mv = 236.29
peer_snm1_mv = 236.29
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 0.18075
peer_write1_ns = 0.17643
peer_leak_pa = 0.53875
leak_ratio_q1 = 1.2883
area_5t_um2 = 5.1253
area_6t_um2 = 3.7536
area_ratio = 1.3654

[tier4.extracted.fs]
snm0_mv = 387.81
snm1_mv = 77.39
snm0_search_mv = 387.81
snm1_search_mv = 77.387
snm_gap_mv = 0.0030684
read_held0_mv = 800.0
read_bump_mv = 56.065
read_held1_mv = 794.54
write0_ns = 0.52674
write1_ns = 0.25704
halfselect_held1_mv = -800.0
halfselect_qb_mv = 800.0
halfselect_duty_max = 0.90733
leak_q0_pa = 0.10196
leak_q1_pa = 0.024589
peer_snm0_mv = 271.81
peer_snm1_mv = 271.81
peer_read_held0_mv = 800.0
peer_read_held1_mv = 800.0
peer_write0_ns = 11.893
peer_write1_ns = 11.87
peer_leak_pa = 0.23289
leak_ratio_q1 = 0.10558
area_5t_um2 = 5.1253
area_6t_um2 = 3.7536
area_ratio = 1.3654

[tier4.guard_band]

[tier4.guard_band.snm0_mv]
tt = -1.8225371978003295
ss = 1.9314253816257292
ff = -2.8238920754035917
sf = -19.682816463762094
fs = 0.20951033748457348

[tier4.guard_band.snm1_mv]
tt = 4.307567810317153
ss = -3.5992069556872366
ff = 14.035531853130465
sf = 1.0084134136779994
fs = -6.663399287894492

[tier4.guard_band.write0_ns]
tt = -0.12360586671553403
ss = -0.15542751677447136
ff = -0.07868429166881397
sf = -0.05785937113902542
fs = -0.21970588592069284

[tier4.guard_band.write1_ns]
tt = -0.4804729009090545
ss = -0.5023307882426455
ff = -0.4747734379473038
sf = -0.4605048479362188
fs = -0.5316984420592838

[tier4.guard_band.halfselect_duty_max]
tt = -0.000230414412319635
ss = -0.0024817536833882103
ff = 0.0010014269557595545
sf = 0.000195209217965564
fs = -0.01836930013269189

[tier4.guard_band.leak_ratio_q1]
tt = 0.028151661447734178
ss = 0.1947052865247061
ff = -0.005888498232492045
sf = -0.0006739665556574348
fs = -0.002177441602834271
