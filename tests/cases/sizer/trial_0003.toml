# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 3
batch = 0
seed = 1
tier = 2
area_um2 = 5.5016
width_nm = 5290
height_nm = 1040
deck = 0
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 550
l1 = 250
l2 = 150
l3 = 150
l4 = 150
l5 = 220
w3 = 420
w5 = 1100

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 425.184258517441
misses = 0
mean = 441.94317053931974
sigma = 9.880987400268976

[screen.rows."hold_snm1@ss"]
worst = 226.81087746665344
misses = 0
mean = 241.0803717987271
sigma = 8.08693095086891

[screen.rows."read_held0@ss"]
worst = 799.9995599466124
misses = 0
mean = 799.9997156925832
sigma = 8.382499676581777e-05

[screen.rows."read_held1@ss"]
worst = 798.4795278711177
misses = 0
mean = 799.1795181431717
sigma = 0.26343023121191855

[screen.rows."write_t0@ss"]
worst = 0.7145776823122514
misses = 0
mean = 0.5382158677020628
sigma = 0.07386083462577499

[screen.rows."write_t1@ss"]
worst = 0.8837208540419113
misses = 0
mean = 0.7788407991904549
sigma = 0.04146136248802455

[screen.rows."halfselect_held1@ss"]
worst = 798.4795279357862
misses = 0
mean = 799.1795180761815
sigma = 0.26343034208745364

[screen.rows."halfselect_duty@ss"]
worst = 0.9950099792331457
misses = 0
mean = 0.9972263999128094
sigma = 0.0008823525704992395
edge = 0.9945793422013116

[screen.rows."write_read_16x2@ss"]
worst = 398.1056947082861
misses = 0
mean = 413.058396009148
sigma = 3.1970385759386444
read0_ns_mean = 6.80936336701919
read0_ns_sigma = 5.3895017126518505
edge = 22.977868504974744

[violations]
hold_snm0 = -2.6759357651756903
hold_snm1 = -0.7743308572204132
read_held0 = -7.999879332768431
read_held1 = -7.9691424862140625
write_t0 = -0.9827468259216426
write_t1 = -0.9827597894785327
halfselect_held1 = -7.969142486271428
halfselect_duty = -0.7415830129235979
write_read_16x2 = -2.94726964643798

[nominal]

[nominal.tt]
write0_ns = 0.2946343734721637
write0_margin_mv = 414.88963071037364
write0_held_mv = 799.9994630384191
write1_ns = 0.6209931448001527
write1_margin_mv = 426.6073623106489
write1_held_mv = 799.8045065047129
margin_mv = 414.88963071037364
read0_ns = 1.8373070879851099
read_held0_mv = 799.9994630727609
read_q0_mv = 69.85452257483298
read_held1_mv = 799.8045064710504
read_q1_mv = 799.9999355961378
halfselect_qb_mv = 107.65204963157457
halfselect_duty_max = 0.9991493877023458
halfselect_held1_mv = 799.8045065324121
snm0_mv = 431.7480376098658
snm1_mv = 250.40582962634062
leak_q1_pa = 0.23253491146513205
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 7.536883978521829

[nominal.ss]
write0_ns = 0.5270274835164752
write0_margin_mv = 413.7726796979168
write0_held_mv = 799.9997389669563
write1_ns = 0.7757661348524323
write1_margin_mv = 426.4092499357093
write1_held_mv = 799.2059282439798
margin_mv = 413.7726796979168
read0_ns = 4.478512796531078
read_held0_mv = 799.9997389762195
read_q0_mv = 45.62517422753082
read_held1_mv = 799.2059278990914
read_q1_mv = 799.9999269349967
halfselect_qb_mv = 103.58961404671201
halfselect_duty_max = 0.997018969617784
halfselect_held1_mv = 799.205927969683
snm0_mv = 443.4257154116012
snm1_mv = 241.08342244887052
leak_q1_pa = 0.06366500208965231
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 9.655611280111815

[nominal.ff]
write0_ns = 0.18500209224506037
write0_margin_mv = 413.4707299180754
write0_held_mv = 799.9984346396851
write1_ns = 0.5169672965600967
write1_margin_mv = 409.053270258807
write1_held_mv = 799.8596442298591
margin_mv = 409.053270258807
read0_ns = 1.1648172851329974
read_held0_mv = 799.9984347979148
read_q0_mv = 97.61074604234787
read_held1_mv = 799.8596442011644
read_q1_mv = 799.999919184621
halfselect_qb_mv = 116.62877846113592
halfselect_duty_max = 0.9995226636528969
halfselect_held1_mv = 799.8596442730667
snm0_mv = 415.1000928085838
snm1_mv = 255.41802142292542
leak_q1_pa = 0.8961943600421796
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 2.820514097905992

[nominal.sf]
write0_ns = 0.1402159765935238
write0_margin_mv = 413.1895438284951
write0_held_mv = 799.9879329328957
write1_ns = 0.5098241421922154
write1_margin_mv = 425.87529430144986
write1_held_mv = 799.9684908197842
margin_mv = 413.1895438284951
read0_ns = 1.2167179166660276
read_held0_mv = 799.9879332768431
read_q0_mv = 38.887872950532035
read_held1_mv = 799.9684893923298
read_q1_mv = 799.9969767913393
halfselect_qb_mv = 107.85933499399809
halfselect_duty_max = 0.9952489091083407
halfselect_held1_mv = 799.9684928231097
snm0_mv = 327.59357651756903
snm1_mv = 195.30059618880955
leak_q1_pa = 1.4600072453102575
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.7074488575635796

[nominal.fs]
write0_ns = 0.8626587039178677
write0_margin_mv = 409.53720211739864
write0_held_mv = 799.9999729361854
write1_ns = 0.8620105260733624
write1_margin_mv = 394.726964643798
write1_held_mv = 796.9142486223002
margin_mv = 394.726964643798
read0_ns = 4.381881875268462
read_held0_mv = 799.9999729367242
read_q0_mv = 40.57174704681213
read_held1_mv = 796.9142486214063
read_q1_mv = 799.9999970968001
halfselect_qb_mv = 120.44382192610549
halfselect_duty_max = 0.9860583012923598
halfselect_held1_mv = 796.9142486271428
snm0_mv = 372.41319082662847
snm1_mv = 137.4330857220413
leak_q1_pa = 0.044951889432987
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1926509674181737

[fault_snm1_mv]
tt = 142.56135954995813
ss = 127.07153509195562
ff = 112.05779568100135
sf = 187.58330149293806
fs = 5.068325185560719e-07
