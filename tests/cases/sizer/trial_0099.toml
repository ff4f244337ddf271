# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 99
batch = 6
seed = 1
tier = 2
area_um2 = 7.0664
width_nm = 5840
height_nm = 1210
deck = 0
place = 2

[point]
left_type = "nfet_01v8"
w_left = 665
l1 = 305
l2 = 260
l3 = 340
l4 = 325
l5 = 195
w3 = 900
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 447.17646226254
misses = 0
mean = 468.99772649026784
sigma = 10.524739411695618

[screen.rows."hold_snm1@ss"]
worst = 199.25654869380688
misses = 0
mean = 214.63366609965755
sigma = 6.93741284425234

[screen.rows."read_held0@ss"]
worst = 799.999644456192
misses = 0
mean = 799.9997812993463
sigma = 5.937408282321023e-05

[screen.rows."read_held1@ss"]
worst = 799.5607480592098
misses = 0
mean = 799.7044188953657
sigma = 0.06851525604649573

[screen.rows."write_t0@ss"]
worst = 0.8723547957810158
misses = 0
mean = 0.6704823603731768
sigma = 0.09182435092432546

[screen.rows."write_t1@ss"]
worst = 0.8395873613465312
misses = 0
mean = 0.7833891486452588
sigma = 0.03143050780043461

[screen.rows."halfselect_held1@ss"]
worst = 799.5607482741237
misses = 0
mean = 799.7044190455217
sigma = 0.06851525288367658

[screen.rows."halfselect_duty@ss"]
worst = 0.9959966279566288
misses = 0
mean = 0.9976733012202507
sigma = 0.0005514711601697246
edge = 0.9960188877397415

[screen.rows."write_read_16x2@ss"]
worst = 416.3215492317819
misses = 0
mean = 417.23832086226486
sigma = 0.37865342916006217
read0_ns_mean = 7.519898950189012
read0_ns_sigma = 3.754611333110015
edge = 18.783732949519056

[violations]
hold_snm0 = -3.2700206457852237
hold_snm1 = -0.5975273413864325
read_held0 = -7.999972573402107
read_held1 = -7.977211084672279
write_t0 = -0.9813972887870906
write_t1 = -0.9827400187235381
halfselect_held1 = -7.97721108484654
halfselect_duty = -0.6152501301318403
write_read_16x2 = -2.9736726504719297

[nominal]

[nominal.tt]
write0_ns = 0.46953600837420595
write0_margin_mv = 419.0989563080936
write0_held_mv = 799.9997778913943
write1_ns = 0.6652430714592867
write1_margin_mv = 427.1986141874922
write1_held_mv = 799.8747198478109
margin_mv = 419.0989563080936
read0_ns = 3.8406309146364066
read_held0_mv = 799.9997778995394
read_q0_mv = 56.35177897069192
read_held1_mv = 799.8747195526695
read_q1_mv = 799.9998313135383
halfselect_qb_mv = 78.2958978862197
halfselect_duty_max = 0.9983842456713319
halfselect_held1_mv = 799.874719659183
snm0_mv = 490.7132933168106
snm1_mv = 210.6759656255595
leak_q1_pa = 0.082910458013008
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.6872803688397853

[nominal.ss]
write0_ns = 0.6486021857430622
write0_margin_mv = 417.3022779605815
write0_held_mv = 799.9997699294601
write1_ns = 0.7640429574024097
write1_margin_mv = 426.5394869845259
write1_held_mv = 799.7397438660513
margin_mv = 417.3022779605815
read0_ns = 5.878875233483811
read_held0_mv = 799.9997699383609
read_q0_mv = 52.147656335443436
read_held1_mv = 799.7397436020957
read_q1_mv = 799.9997942749765
halfselect_qb_mv = 78.14887825800072
halfselect_duty_max = 0.9981055818498135
halfselect_held1_mv = 799.7397437316931
snm0_mv = 467.22282205564744
snm1_mv = 215.41694483549114
leak_q1_pa = 0.044344302535526126
peer_leak_pa = 0.0065932502513188496
leak_ratio_q1 = 6.725712030520292

[nominal.ff]
write0_ns = 0.3500368668093543
write0_margin_mv = 419.23869226307437
write0_held_mv = 799.9997685521431
write1_ns = 0.6077152635481724
write1_margin_mv = 411.6229434497909
write1_held_mv = 799.822001926948
margin_mv = 411.6229434497909
read0_ns = 2.7988519440111332
read_held0_mv = 799.9997685605381
read_q0_mv = 60.49639822637904
read_held1_mv = 799.8220017666553
read_q1_mv = 799.9998509804637
halfselect_qb_mv = 79.11594231348074
halfselect_duty_max = 0.9978346414864063
halfselect_held1_mv = 799.8220018582751
snm0_mv = 507.6718342360789
snm1_mv = 196.42367991004505
leak_q1_pa = 0.15905115766101652
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.5005648888562835

[nominal.sf]
write0_ns = 0.26373291849945524
write0_margin_mv = 419.39010628124015
write0_held_mv = 799.9972571936901
write1_ns = 0.5921166410492305
write1_margin_mv = 426.32116658151375
write1_held_mv = 799.9680318214841
margin_mv = 419.39010628124015
read0_ns = 2.521485949883001
read_held0_mv = 799.9972573402107
read_q0_mv = 59.83766395550194
read_held1_mv = 799.9680298169966
read_q1_mv = 799.997262357858
halfselect_qb_mv = 78.24932948759668
halfselect_duty_max = 0.9971424378454685
halfselect_held1_mv = 799.9680318780609
snm0_mv = 387.0020645785224
snm1_mv = 176.6030913712885
leak_q1_pa = 0.339195251747304
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.629006328416593

[nominal.fs]
write0_ns = 0.9301355606454713
write0_margin_mv = 412.3892934843554
write0_held_mv = 799.9999823281091
write1_ns = 0.8629990638230964
write1_margin_mv = 397.367265047193
write1_held_mv = 797.7211092798962
margin_mv = 397.367265047193
read0_ns = 7.761097651170559
read_held0_mv = 799.9999823283847
read_q0_mv = 44.03306488080628
read_held1_mv = 797.7211084672279
read_q1_mv = 799.999987392175
halfselect_qb_mv = 91.80903589602538
halfselect_duty_max = 0.9734250130131841
halfselect_held1_mv = 797.721108484654
snm0_mv = 481.5390897382324
snm1_mv = 119.75273413864325
leak_q1_pa = 0.028689724207442424
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.12295596899801127

[fault_snm1_mv]
tt = 167.51962993341093
ss = 188.81594131555403
ff = 133.83701516328082
sf = 173.1364209265818
fs = 41.370637088889744
