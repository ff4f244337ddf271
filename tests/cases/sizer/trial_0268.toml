# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 268
batch = 16
seed = 1
tier = 2
area_um2 = 5.553300000000001
width_nm = 5190
height_nm = 1070
deck = 2
place = 3
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 210
l2 = 215
l3 = 215
l4 = 255
l5 = 195
w3 = 445
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 432.1066542882793
misses = 0
mean = 451.51558367571255
sigma = 8.909074899422919

[screen.rows."hold_snm1@ss"]
worst = 223.5163627317024
misses = 0
mean = 249.49870533613984
sigma = 9.445527611139244

[screen.rows."read_held0@ss"]
worst = 799.9996464578666
misses = 0
mean = 799.9997883836329
sigma = 6.24927838753501e-05

[screen.rows."read_held1@ss"]
worst = 799.408194003913
misses = 0
mean = 799.611898607031
sigma = 0.09597579576292228

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.668236513566655
sigma = 19.879780229687494

[screen.rows."write_t1@ss"]
worst = 0.754807719546335
misses = 0
mean = 0.71570256519349
sigma = 0.0250386430950784

[screen.rows."halfselect_held1@ss"]
worst = 799.4081940331456
misses = 0
mean = 799.6118986260201
sigma = 0.09597579517243804

[screen.rows."halfselect_duty@ss"]
worst = 1.0
misses = 0
mean = 1.0
sigma = 0.0
edge = 1.0

[screen.rows."write_read_16x2@ss"]
worst = 1.4519054654285601
misses = 1
mean = 390.1554522664574
sigma = 89.72364252398616

[violations]
hold_snm0 = -3.2452178258601903
hold_snm1 = -0.4048095490645446
read_held0 = -7.999969365933107
read_held1 = -7.964664427201026
write_t0 = -0.9829781257052772
write_t1 = -0.9847022735899938
halfselect_held1 = -7.964664427252845
halfselect_duty = -0.45569430752098516
write_read_16x2 = -2.9746358611940615

[nominal]

[nominal.tt]
write0_ns = 0.4041626690528748
write0_margin_mv = 416.47771200213367
write0_held_mv = 799.9997956982918
write1_ns = 0.6261614479555959
write1_margin_mv = 423.241187906561
write1_held_mv = 799.8366202805654
margin_mv = 416.47771200213367
read0_ns = 3.3699250152521074
read_held0_mv = 799.999795704435
read_q0_mv = 51.458046292774014
read_held1_mv = 799.8366202375846
read_q1_mv = 799.9999794772527
halfselect_qb_mv = 81.55133252574204
halfselect_duty_max = 0.9998651016503572
halfselect_held1_mv = 799.8366202496474
snm0_mv = 454.5278825314337
snm1_mv = 232.4501350168022
leak_q1_pa = 0.03645087703896266
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1814399370273538

[nominal.ss]
write0_ns = 0.5883572549551666
write0_margin_mv = 414.9653247777425
write0_held_mv = 799.999777855184
write1_ns = 0.7107550327956602
write1_margin_mv = 422.35923810165434
write1_held_mv = 799.6618074207365
margin_mv = 414.9653247777425
read0_ns = 5.605438393103029
read_held0_mv = 799.9997778613981
read_q0_mv = 46.58215412548378
read_held1_mv = 799.6618071944288
read_q1_mv = 799.9999693215693
halfselect_qb_mv = 80.82546812425593
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6618072090642
snm0_mv = 451.58477801197836
snm1_mv = 251.72376862810586
leak_q1_pa = 0.0225956406363359
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 3.4278195365055346

[nominal.ff]
write0_ns = 0.26937193010036964
write0_margin_mv = 416.387083988778
write0_held_mv = 799.9997922478785
write1_ns = 0.5814440773626472
write1_margin_mv = 410.11261358471296
write1_held_mv = 799.7772226415207
margin_mv = 410.11261358471296
read0_ns = 2.3190230181336773
read_held0_mv = 799.9997922541165
read_q0_mv = 56.64723750738854
read_held1_mv = 799.7772226245872
read_q1_mv = 799.9999847407856
halfselect_qb_mv = 83.29822559963803
halfselect_duty_max = 0.9982791161164641
halfselect_held1_mv = 799.7772226339621
snm0_mv = 447.9659611356129
snm1_mv = 198.41529798828236
leak_q1_pa = 0.06401476571049614
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.20146807122520344

[nominal.sf]
write0_ns = 0.21280791244861597
write0_margin_mv = 416.7398947858494
write0_held_mv = 799.9969365315138
write1_ns = 0.559736170482509
write1_margin_mv = 422.2821962640274
write1_held_mv = 799.9653842991308
margin_mv = 416.7398947858494
read0_ns = 2.1684754972329188
read_held0_mv = 799.9969365933107
read_q0_mv = 37.731034790934594
read_held1_mv = 799.9653838696174
read_q1_mv = 799.9994746852119
halfselect_qb_mv = 81.51341103306345
halfselect_duty_max = 0.9994385270401835
halfselect_held1_mv = 799.9653842157669
snm0_mv = 385.06085211202753
snm1_mv = 220.7192211626283
leak_q1_pa = 0.18133151230559363
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3362608848278603

[nominal.fs]
write0_ns = 0.8510937147361357
write0_margin_mv = 409.6129455889848
write0_held_mv = 799.999985910724
write1_ns = 0.7648863205003096
write1_margin_mv = 397.46358611940616
write1_held_mv = 796.4664431759224
margin_mv = 397.46358611940616
read0_ns = 7.760973113706143
read_held0_mv = 799.9999859109469
read_q0_mv = 43.384892266847054
read_held1_mv = 796.4664427201026
read_q1_mv = 799.9999986541643
halfselect_qb_mv = 115.88668320926395
halfselect_duty_max = 0.9574694307520986
halfselect_held1_mv = 796.4664427252844
snm0_mv = 384.521782586019
snm1_mv = 100.48095490645446
leak_q1_pa = 0.017136249017002392
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.07344107205917885

[fault_snm1_mv]
tt = 156.64018887828726
ss = 198.24702871916173
ff = 107.60082114737605
sf = 211.72725856274312
fs = 11.04448135781471
