# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 97
batch = 6
seed = 1
tier = 2
area_um2 = 6.819500000000001
width_nm = 5930
height_nm = 1150
deck = 0
place = 1

[point]
left_type = "nfet_01v8"
w_left = 685
l1 = 185
l2 = 310
l3 = 275
l4 = 160
l5 = 195
w3 = 950
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 442.3910211617777
misses = 0
mean = 462.4520202099935
sigma = 9.69749317213949

[screen.rows."hold_snm1@ss"]
worst = 198.52073300913017
misses = 0
mean = 222.24792633484154
sigma = 9.186454097285491

[screen.rows."read_held0@ss"]
worst = 799.9996259460903
misses = 0
mean = 799.9997968514263
sigma = 6.56104279224496e-05

[screen.rows."read_held1@ss"]
worst = 798.8846521967481
misses = 0
mean = 799.3184808716854
sigma = 0.20146720786958347

[screen.rows."write_t0@ss"]
worst = 0.890852020569536
misses = 0
mean = 0.718646472691413
sigma = 0.08473797089855442

[screen.rows."write_t1@ss"]
worst = 0.8946890344570164
misses = 0
mean = 0.8212642412947897
sigma = 0.044678627817674246

[screen.rows."halfselect_held1@ss"]
worst = 798.8846523093902
misses = 0
mean = 799.3184809380563
sigma = 0.20146720629027162

[screen.rows."halfselect_duty@ss"]
worst = 0.9952867235988379
misses = 0
mean = 0.9978868374989057
sigma = 0.000893483971637638
edge = 0.9952063855839928

[screen.rows."write_read_16x2@ss"]
worst = 390.29388139874254
misses = 0
mean = 418.15166624990854
sigma = 5.9456659644117
read0_ns_mean = 7.770142641828213
read0_ns_sigma = 4.6270846437893125
edge = 21.65139657319615

[violations]
hold_snm0 = -3.0141870659610004
hold_snm1 = -0.46836338685439444
read_held0 = -7.9999335994015635
read_held1 = -7.96204369296188
write_t0 = -0.9811909411543566
write_t1 = -0.9820527537311537
halfselect_held1 = -7.962043633795636
halfselect_duty = -0.5450419866889711
write_read_16x2 = -2.9698573037786042

[nominal]

[nominal.tt]
write0_ns = 0.498670048175617
write0_margin_mv = 421.22503260501543
write0_held_mv = 799.9996356060692
write1_ns = 0.6441051486438312
write1_margin_mv = 427.826619132868
write1_held_mv = 799.8206863925341
margin_mv = 421.22503260501543
read0_ns = 3.608965467987531
read_held0_mv = 799.9996356175355
read_q0_mv = 52.65422185531982
read_held1_mv = 799.8206862324113
read_q1_mv = 799.9999659280621
halfselect_qb_mv = 103.28618958895782
halfselect_duty_max = 0.9986200090497732
halfselect_held1_mv = 799.820686270005
snm0_mv = 465.6873086000735
snm1_mv = 220.8500564947468
leak_q1_pa = 0.034350994271292734
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.1133788760507155

[nominal.ss]
write0_ns = 0.7001036310812001
write0_margin_mv = 419.377777379601
write0_held_mv = 799.9997836030988
write1_ns = 0.8028227472719607
write1_margin_mv = 427.24660979306697
write1_held_mv = 799.425685020573
margin_mv = 419.377777379601
read0_ns = 5.7525146575250545
read_held0_mv = 799.999783611272
read_q0_mv = 51.306419269149636
read_held1_mv = 799.4256848538815
read_q1_mv = 799.9999466990737
halfselect_qb_mv = 98.7780423280424
halfselect_duty_max = 0.9982223976403475
halfselect_held1_mv = 799.4256849024897
snm0_mv = 461.0495776298327
snm1_mv = 224.59568945093096
leak_q1_pa = 0.022094305551778604
peer_leak_pa = 0.0065932502513188496
leak_ratio_q1 = 3.351049135039137

[nominal.ff]
write0_ns = 0.3587673241378244
write0_margin_mv = 421.3557396368927
write0_held_mv = 799.9992007064923
write1_ns = 0.580264444867808
write1_margin_mv = 411.4742975959235
write1_held_mv = 799.8318119508341
margin_mv = 411.4742975959235
read0_ns = 2.5296818512123593
read_held0_mv = 799.9992007295571
read_q0_mv = 53.874752855038594
read_held1_mv = 799.8318119266556
read_q1_mv = 799.9999753792459
halfselect_qb_mv = 111.46638942691132
halfselect_duty_max = 0.9985131109133363
halfselect_held1_mv = 799.8318119578372
snm0_mv = 465.5670701608622
snm1_mv = 212.3608272900545
leak_q1_pa = 0.05755595652856549
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.18113977544345738

[nominal.sf]
write0_ns = 0.30427096352283556
write0_margin_mv = 421.2747748989593
write0_held_mv = 799.9933597429716
write1_ns = 0.5658675321173803
write1_margin_mv = 427.13917551234357
write1_held_mv = 799.9702735751579
margin_mv = 421.2747748989593
read0_ns = 2.0284013720744127
read_held0_mv = 799.9933599401563
read_q0_mv = 44.40424185112985
read_held1_mv = 799.9702732950559
read_q1_mv = 799.9991150294841
halfselect_qb_mv = 103.4902553834265
halfselect_duty_max = 0.9960192553699017
halfselect_held1_mv = 799.9702744793553
snm0_mv = 361.41870659610004
snm1_mv = 195.0236312926689
leak_q1_pa = 0.2066066501910102
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.38313298842966964

[nominal.fs]
write0_ns = 0.940452942282171
write0_margin_mv = 414.4360483804679
write0_held_mv = 799.9999801889708
write1_ns = 0.897362313442315
write1_margin_mv = 396.9857303778604
write1_held_mv = 796.2043679627517
margin_mv = 396.9857303778604
read0_ns = 8.256634626652058
read_held0_mv = 799.9999801894653
read_q0_mv = 53.06289465426306
read_held1_mv = 796.204369296188
read_q1_mv = 799.9999978008615
halfselect_qb_mv = 128.48141891891902
halfselect_duty_max = 0.9664041986688972
halfselect_held1_mv = 796.2043633795636
snm0_mv = 435.2135558034428
snm1_mv = 106.83633868543944
leak_q1_pa = 0.014459787534004676
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06197052208984629

[fault_snm1_mv]
tt = 125.3547532053095
ss = 139.02813458410444
ff = 110.79662262199662
sf = 184.76273060214172
fs = 4.691575219729713e-07
