# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 178
batch = 11
seed = 1
tier = 2
area_um2 = 7.6625
width_nm = 6130
height_nm = 1250
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 335
l4 = 345
l5 = 195
w3 = 1195
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.0638769588362
misses = 0
mean = 460.99371368781675
sigma = 10.097528538511318

[screen.rows."hold_snm1@ss"]
worst = 208.28301919568463
misses = 0
mean = 226.10345000526374
sigma = 8.961694216692997

[screen.rows."read_held0@ss"]
worst = 799.9995598601793
misses = 0
mean = 799.9997199125834
sigma = 7.411704994674494e-05

[screen.rows."read_held1@ss"]
worst = 799.6750530586922
misses = 0
mean = 799.7765312616125
sigma = 0.04818408549367685

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.762548754148863
sigma = 19.859720814945494

[screen.rows."write_t1@ss"]
worst = 0.8192445233410837
misses = 0
mean = 0.7671625930450604
sigma = 0.02746544581386802

[screen.rows."halfselect_held1@ss"]
worst = 799.6750531273261
misses = 0
mean = 799.7765313143702
sigma = 0.048184086232804686

[screen.rows."halfselect_duty@ss"]
worst = 0.9985391972586513
misses = 0
mean = 0.9992350677105909
sigma = 0.0003246893535950383
edge = 0.9982609996498057

[screen.rows."write_read_16x2@ss"]
worst = 59.401902697219064
misses = 1
mean = 398.8292040457821
sigma = 74.63832356671226

[violations]
hold_snm0 = -3.229692553539242
hold_snm1 = -0.614093077875126
read_held0 = -7.999966749463066
read_held1 = -7.978373550695114
write_t0 = -0.9802992316451982
write_t1 = -0.9830117937481453
halfselect_held1 = -7.978373550731013
halfselect_duty = -0.6452607614397998
write_read_16x2 = -2.979938130272296

[nominal]

[nominal.tt]
write0_ns = 0.49612341018994854
write0_margin_mv = 419.2844379758454
write0_held_mv = 799.9997252943764
write1_ns = 0.6585332434811306
write1_margin_mv = 427.4282211679996
write1_held_mv = 799.8981896665526
margin_mv = 419.2844379758454
read0_ns = 3.819503214085998
read_held0_mv = 799.9997253021407
read_q0_mv = 50.51585802872206
read_held1_mv = 799.8981895045815
read_q1_mv = 799.9999535474824
halfselect_qb_mv = 77.72521434138743
halfselect_duty_max = 0.9990425435826182
halfselect_held1_mv = 799.8981895351733
snm0_mv = 481.5189398440423
snm1_mv = 219.51292417994307
leak_q1_pa = 0.026958253337983074
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8737665514042338

[nominal.ss]
write0_ns = 0.685547530350405
write0_margin_mv = 417.5411773624928
write0_held_mv = 799.9997070018263
write1_ns = 0.7568371427970249
write1_margin_mv = 426.6853798246749
write1_held_mv = 799.8011690327105
margin_mv = 417.5411773624928
read0_ns = 6.700720204494374
read_held0_mv = 799.9997070121425
read_q0_mv = 49.74385545406851
read_held1_mv = 799.8011688113261
read_q1_mv = 799.9999322021755
halfselect_qb_mv = 77.38805442657718
halfselect_duty_max = 0.9992959862574935
halfselect_held1_mv = 799.8011688591727
snm0_mv = 459.8286616018446
snm1_mv = 227.25935235025042
leak_q1_pa = 0.017777879862679313
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.6961983688503026

[nominal.ff]
write0_ns = 0.36851432027974695
write0_margin_mv = 419.46863404741794
write0_held_mv = 799.9997197366605
write1_ns = 0.6047673287745852
write1_margin_mv = 412.2335881808258
write1_held_mv = 799.8319893533893
margin_mv = 412.2335881808258
read0_ns = 2.6916599265639576
read_held0_mv = 799.9997197439578
read_q0_mv = 51.16070720697771
read_held1_mv = 799.8319892871154
read_q1_mv = 799.9999646530205
halfselect_qb_mv = 78.56768365261532
halfselect_duty_max = 0.9982669884338975
halfselect_held1_mv = 799.8319893110859
snm0_mv = 495.74207056024693
snm1_mv = 201.27201439781626
leak_q1_pa = 0.044202922572234016
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13911599072969527

[nominal.sf]
write0_ns = 0.2876230745499786
write0_margin_mv = 419.3395388232576
write0_held_mv = 799.996674847722
write1_ns = 0.5893909398377843
write1_margin_mv = 426.5554564016615
write1_held_mv = 799.9749696833752
margin_mv = 419.3395388232576
read0_ns = 2.7464175051706263
read_held0_mv = 799.9966749463066
read_q0_mv = 44.962948282051414
read_held1_mv = 799.9749687858473
read_q1_mv = 799.9989303674569
halfselect_qb_mv = 77.81416868703606
halfselect_duty_max = 0.9980470221489668
halfselect_held1_mv = 799.9749696659035
snm0_mv = 382.9692553539242
snm1_mv = 185.85887885684465
leak_q1_pa = 0.14896135540343192
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2762351028076166

[nominal.fs]
write0_ns = 0.9850384177400908
write0_margin_mv = 412.80857226628297
write0_held_mv = 799.9999774292645
write1_ns = 0.8494103125927381
write1_margin_mv = 397.9938130272296
write1_held_mv = 797.837354934794
margin_mv = 397.9938130272296
read0_ns = 8.901669994003768
read_held0_mv = 799.9999774296911
read_q0_mv = 47.95942075737936
read_held1_mv = 797.8373550695114
read_q1_mv = 799.9999966522962
halfselect_qb_mv = 90.21436825885985
halfselect_duty_max = 0.97642607614398
halfselect_held1_mv = 797.8373550731013
snm0_mv = 458.9787919087042
snm1_mv = 121.4093077875126
leak_q1_pa = 0.01436741350890891
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.061574633384755495

[fault_snm1_mv]
tt = 167.73938897351533
ss = 194.00667711475847
ff = 130.41914195405315
sf = 181.14688645578906
fs = 38.58202936433769
