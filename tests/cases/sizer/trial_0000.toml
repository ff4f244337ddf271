# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 0
batch = 0
seed = 1
tier = 2
area_um2 = 4.8672
width_nm = 5070
height_nm = 960
deck = 0
place = 0
refused = "tier 3 screen: write_t0@ss: 4 of 24 copies miss; write_read_16x2@ss: 4 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 550
l1 = 150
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
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 395.18040671894624
misses = 0
mean = 417.9737683762445
sigma = 13.738623152095979

[screen.rows."hold_snm1@ss"]
worst = 226.34732816065727
misses = 0
mean = 258.80041223766443
sigma = 12.441679766490287

[screen.rows."read_held0@ss"]
worst = 799.9995134155118
misses = 0
mean = 799.9997561078203
sigma = 8.894189376948896e-05

[screen.rows."read_held1@ss"]
worst = 798.318311887244
misses = 0
mean = 799.028084503076
sigma = 0.3280005932159196

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 4
mean = 17.269609524377962
sigma = 36.88279193163681

[screen.rows."write_t1@ss"]
worst = 0.9193921352261327
misses = 0
mean = 0.817332357177382
sigma = 0.05942661860450511

[screen.rows."halfselect_held1@ss"]
worst = 798.3183119137508
misses = 0
mean = 799.028084517969
sigma = 0.3280005928430186

[screen.rows."halfselect_duty@ss"]
worst = 0.9967567566782236
misses = 0
mean = 0.9983600589136282
sigma = 0.0006996475394712327
edge = 0.9962611162952145

[screen.rows."write_read_16x2@ss"]
worst = -248.76126387698727
misses = 4
mean = 310.3892955152751
sigma = 202.70481215600842

[violations]
hold_snm0 = -2.375977531020929
hold_snm1 = -0.8303770818688008
read_held0 = -7.99987967256699
read_held1 = -7.969142512103153
write_t0 = -0.9541808857621894
write_t1 = -0.9822418685413286
halfselect_held1 = -7.969142512111554
halfselect_duty = -0.7803288539350028
write_read_16x2 = -2.099546264896477

[nominal]

[nominal.tt]
write0_ns = 0.5541873451298471
write0_margin_mv = 415.1102768352392
write0_held_mv = 799.999466942986
write1_ns = 0.630524569768923
write1_margin_mv = 426.62324069451296
write1_held_mv = 799.8045619744751
margin_mv = 415.1102768352392
read0_ns = 5.1589169686754985
read_held0_mv = 799.9994669665284
read_q0_mv = 57.88628518203971
read_held1_mv = 799.8045619690137
read_q1_mv = 799.9999910770158
halfselect_qb_mv = 107.65131132235622
halfselect_duty_max = 0.9995055375620723
halfselect_held1_mv = 799.8045619764533
snm0_mv = 395.18546165110126
snm1_mv = 268.25684905195266
leak_q1_pa = 0.03493736588826864
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.132384258156999

[nominal.ss]
write0_ns = 0.9614618286327925
write0_margin_mv = 413.3993208619433
write0_held_mv = 799.9997395455952
write1_ns = 0.7970004855567794
write1_margin_mv = 426.3051192181642
write1_held_mv = 799.2059901497973
margin_mv = 413.3993208619433
read0_ns = 13.906187368476552
read_held0_mv = 799.9997395573318
read_q0_mv = 50.09386991638465
read_held1_mv = 799.2059898120777
read_q1_mv = 799.9999888303767
halfselect_qb_mv = 103.5937551764122
halfselect_duty_max = 0.9985148506239057
halfselect_held1_mv = 799.2059898210312
snm0_mv = 418.28559807161656
snm1_mv = 263.15302654369793
leak_q1_pa = 0.012351272278010998
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 1.8732283046713183

[nominal.ff]
write0_ns = 0.38719775057727546
write0_margin_mv = 414.77873599803104
write0_held_mv = 799.9984561470477
write1_ns = 0.5430888302702073
write1_margin_mv = 409.08821658443975
write1_held_mv = 799.8597186634211
margin_mv = 409.08821658443975
read0_ns = 3.343674949982173
read_held0_mv = 799.998456241904
read_q0_mv = 75.48892468240766
read_held1_mv = 799.8597186612487
read_q1_mv = 799.9999936207145
halfselect_qb_mv = 116.62937841502001
halfselect_duty_max = 0.9998157229274511
halfselect_held1_mv = 799.8597186666353
snm0_mv = 358.27874206107833
snm1_mv = 271.51786340936343
leak_q1_pa = 0.07407208256048764
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.23312058459426038

[nominal.sf]
write0_ns = 0.23741902903223178
write0_margin_mv = 415.021432894574
write0_held_mv = 799.9879667543908
write1_ns = 0.5303007702139411
write1_margin_mv = 426.1023533774798
write1_held_mv = 799.9708160628899
margin_mv = 415.021432894574
read0_ns = 2.652642916049203
read_held0_mv = 799.987967256699
read_q0_mv = 47.138693213630184
read_held1_mv = 799.9708157866057
read_q1_mv = 799.9993031580885
halfselect_qb_mv = 107.86067719210322
halfselect_duty_max = 0.9984216010197997
halfselect_held1_mv = 799.9708165260596
snm0_mv = 323.87710310934614
snm1_mv = 228.36303009136714
leak_q1_pa = 0.3389047262226594
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.6284675756108663

[nominal.fs]
write0_ns = 2.2909557118905326
write0_margin_mv = 309.9546264896477
write0_held_mv = 799.9999604295032
write1_ns = 0.8879065729335736
write1_margin_mv = 394.9571074366126
write1_held_mv = 796.9142512101664
margin_mv = 309.9546264896477
read0_ns = 25.528168742895886
read_held0_mv = 799.9999604301295
read_q0_mv = 51.76712757252942
read_held1_mv = 796.9142512103153
read_q1_mv = 799.9999996192545
halfselect_qb_mv = 120.4454732510289
halfselect_duty_max = 0.9899328853935003
halfselect_held1_mv = 796.9142512111554
snm0_mv = 297.5977531020929
snm1_mv = 143.03770818688008
leak_q1_pa = 0.009783887621649933
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.041930949715283335

[fault_snm1_mv]
tt = 149.54647397013943
ss = 137.34227829687848
ff = 120.89503507558749
sf = 216.28981608078914
fs = 5.066931728503638e-07
