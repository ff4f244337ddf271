# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 165
batch = 10
seed = 1
tier = 2
area_um2 = 6.783449999999999
width_nm = 5515
height_nm = 1230
deck = 0
place = 3
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 665
l1 = 345
l2 = 155
l3 = 215
l4 = 335
l5 = 180
w3 = 1025
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.68588647705457
misses = 0
mean = 467.826682470521
sigma = 8.78232788319911

[screen.rows."hold_snm1@ss"]
worst = 213.76386511859485
misses = 0
mean = 236.9359185285448
sigma = 8.149996322169653

[screen.rows."read_held0@ss"]
worst = 799.9995859947851
misses = 0
mean = 799.9997431736173
sigma = 7.424797659327472e-05

[screen.rows."read_held1@ss"]
worst = 799.6322857986933
misses = 0
mean = 799.7552174773629
sigma = 0.0563697211110089

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.8779117669934395
sigma = 19.836315486951047

[screen.rows."write_t1@ss"]
worst = 0.8424888200254657
misses = 0
mean = 0.7745245148939238
sigma = 0.03973314583126739

[screen.rows."halfselect_held1@ss"]
worst = 799.6322858391551
misses = 0
mean = 799.7552175052693
sigma = 0.056369720492894015

[screen.rows."halfselect_duty@ss"]
worst = 0.9992144536226988
misses = 0
mean = 0.999725466943346
sigma = 0.0001765410276119081
edge = 0.9991958438605102

[screen.rows."write_read_16x2@ss"]
worst = 20.20662256108813
misses = 1
mean = 390.3999089670963
sigma = 83.70594010883028

[violations]
hold_snm0 = -3.3389298423156206
hold_snm1 = -0.22058714129390453
read_held0 = -7.999966820492041
read_held1 = -7.95572132073132
write_t0 = -0.9741419294905889
write_t1 = -0.982563540051564
halfselect_held1 = -7.955721328708199
halfselect_duty = -0.10540537251532034
write_read_16x2 = -2.978106873586197

[nominal]

[nominal.tt]
write0_ns = 0.4834561352043423
write0_margin_mv = 414.52773973966
write0_held_mv = 799.999768207549
write1_ns = 0.6599518601164363
write1_margin_mv = 425.20097018640666
write1_held_mv = 799.8810078149857
margin_mv = 414.52773973966
read0_ns = 4.349382260429067
read_held0_mv = 799.9997682148307
read_q0_mv = 54.80050929331897
read_held1_mv = 799.8810077997374
read_q1_mv = 799.9999634831458
halfselect_qb_mv = 77.9250756282386
halfselect_duty_max = 0.9993309751152992
halfselect_held1_mv = 799.8810078188387
snm0_mv = 474.6618599293374
snm1_mv = 220.29179938618032
leak_q1_pa = 0.08651217763000485
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 2.8038807795292744

[nominal.ss]
write0_ns = 0.7564104620715941
write0_margin_mv = 412.947983073607
write0_held_mv = 799.9997320924058
write1_ns = 0.7593922979020675
write1_margin_mv = 424.3820205982977
write1_held_mv = 799.7843354036959
margin_mv = 412.947983073607
read0_ns = 7.544189071629646
read_held0_mv = 799.9997320989313
read_q0_mv = 44.41686335043945
read_held1_mv = 799.7843353123394
read_q1_mv = 799.9999530185946
halfselect_qb_mv = 77.47668488160298
halfselect_duty_max = 0.9997623572126031
halfselect_held1_mv = 799.7843353400146
snm0_mv = 467.64358770174107
snm1_mv = 238.57611106470077
leak_q1_pa = 0.04422265505177325
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.706820573533281

[nominal.ff]
write0_ns = 0.32008338671220926
write0_margin_mv = 414.5003937542161
write0_held_mv = 799.9997702961975
write1_ns = 0.5994024507255062
write1_margin_mv = 411.2644235449182
write1_held_mv = 799.7671414287323
margin_mv = 411.2644235449182
read0_ns = 2.882529638694365
read_held0_mv = 799.9997703048818
read_q0_mv = 67.75533496134797
read_held1_mv = 799.767141403578
read_q1_mv = 799.99996804128
halfselect_qb_mv = 79.38693506192256
halfselect_duty_max = 0.9970408361405134
halfselect_held1_mv = 799.7671414199399
snm0_mv = 468.18455450312905
snm1_mv = 186.33385053224976
leak_q1_pa = 0.17635675905736115
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5550261372787203

[nominal.sf]
write0_ns = 0.22332922547233025
write0_margin_mv = 414.88933304372136
write0_held_mv = 799.9966818909463
write1_ns = 0.582155911111542
write1_margin_mv = 424.1262799269757
write1_held_mv = 799.9749604933947
margin_mv = 414.88933304372136
read0_ns = 3.129031720170076
read_held0_mv = 799.9966820492041
read_q0_mv = 60.434107509184535
read_held1_mv = 799.9749600173569
read_q1_mv = 799.9994790994073
halfselect_qb_mv = 77.89820983039178
halfselect_duty_max = 0.9993863143026829
halfselect_held1_mv = 799.9749603357144
snm0_mv = 393.8929842315621
snm1_mv = 218.8683131623718
leak_q1_pa = 0.32843671358973037
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.6090556110914971

[nominal.fs]
write0_ns = 1.2929035254705568
write0_margin_mv = 406.0741409986343
write0_held_mv = 799.9999820974647
write1_ns = 0.8718229974218019
write1_margin_mv = 397.8106873586197
write1_held_mv = 795.5721320740487
margin_mv = 397.8106873586197
read0_ns = 10.904564695261968
read_held0_mv = 799.9999820975498
read_q0_mv = 33.389719020152356
read_held1_mv = 795.572132073132
read_q1_mv = 799.9999967261145
halfselect_qb_mv = 196.90250000000017
halfselect_duty_max = 0.9224405372515321
halfselect_held1_mv = 795.5721328708199
snm0_mv = 422.8004569762351
snm1_mv = 82.05871412939045
leak_q1_pa = 0.04270000152073461
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.18300069884838707

[fault_snm1_mv]
tt = 156.27443567876955
ss = 195.8142268583652
ff = 109.87808916294658
sf = 211.33442863258352
fs = 4.526644201218221
