# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 68
batch = 4
seed = 1
tier = 2
area_um2 = 6.348000000000002
width_nm = 5520
height_nm = 1150
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 310
l3 = 275
l4 = 160
l5 = 195
w3 = 470
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 434.1935257705027
misses = 0
mean = 453.4027899810427
sigma = 9.147692564796206

[screen.rows."hold_snm1@ss"]
worst = 209.05838115755955
misses = 0
mean = 234.5017236799886
sigma = 9.32987753259787

[screen.rows."read_held0@ss"]
worst = 799.9995937761993
misses = 0
mean = 799.9997755687556
sigma = 7.0923585392611e-05

[screen.rows."read_held1@ss"]
worst = 799.0076492165001
misses = 0
mean = 799.3857376301509
sigma = 0.17609396325748908

[screen.rows."write_t0@ss"]
worst = 0.7864377923542474
misses = 0
mean = 0.6495355016826033
sigma = 0.06418241464198597

[screen.rows."write_t1@ss"]
worst = 0.8508746199932204
misses = 0
mean = 0.7741203093078953
sigma = 0.03859641068670341

[screen.rows."halfselect_held1@ss"]
worst = 799.0076492799682
misses = 0
mean = 799.3857375420571
sigma = 0.17609416700347136

[screen.rows."halfselect_duty@ss"]
worst = 0.9976255083456635
misses = 0
mean = 0.9993526526571562
sigma = 0.0006441735237538197
edge = 0.9974201320858948

[screen.rows."write_read_16x2@ss"]
worst = 417.6846937758202
misses = 0
mean = 418.5817392356947
sigma = 0.40619152942575537
read0_ns_mean = 6.199086490804473
read0_ns_sigma = 2.7696664001358675
edge = 14.508085691212074

[violations]
hold_snm0 = -2.9852707212249157
hold_snm1 = -0.5154364104790095
read_held0 = -7.999928303411418
read_held1 = -7.964511027196311
write_t0 = -0.9831489715429117
write_t1 = -0.9829588060424271
halfselect_held1 = -7.9645110272810475
halfselect_duty = -0.6107297231853004
write_read_16x2 = -2.9775400651624846

[nominal]

[nominal.tt]
write0_ns = 0.45371022777031556
write0_margin_mv = 420.26243682254875
write0_held_mv = 799.9995983089343
write1_ns = 0.6296873599960833
write1_margin_mv = 424.7386831947736
write1_held_mv = 799.8350827875828
margin_mv = 420.26243682254875
read0_ns = 3.5005066511580196
read_held0_mv = 799.9995983211098
read_q0_mv = 51.71031362910522
read_held1_mv = 799.8350827134493
read_q1_mv = 799.9999731902775
halfselect_qb_mv = 103.36621434130832
halfselect_duty_max = 0.9993661716580391
halfselect_held1_mv = 799.8350827378287
snm0_mv = 454.68477433157307
snm1_mv = 230.77142732159274
leak_q1_pa = 0.027044824906240952
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 0.8765293721382813

[nominal.ss]
write0_ns = 0.6328445486749601
write0_margin_mv = 418.58028557242073
write0_held_mv = 799.9997613145804
write1_ns = 0.7540373880480331
write1_margin_mv = 423.87520899667885
write1_held_mv = 799.4790394320029
margin_mv = 418.58028557242073
read0_ns = 5.014476395101681
read_held0_mv = 799.9997613239984
read_q0_mv = 50.407656740410154
read_held1_mv = 799.479038966898
read_q1_mv = 799.9999626022595
halfselect_qb_mv = 98.55806067816783
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.4790389998083
snm0_mv = 452.5740745225536
snm1_mv = 237.0065705797659
leak_q1_pa = 0.017966578474536837
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.725533511513158

[nominal.ff]
write0_ns = 0.3277409786556227
write0_margin_mv = 420.31469570217723
write0_held_mv = 799.9991151228081
write1_ns = 0.5692894031763274
write1_margin_mv = 410.97631486543094
write1_held_mv = 799.8366671359107
margin_mv = 410.97631486543094
read0_ns = 2.47239286615131
read_held0_mv = 799.9991151472072
read_q0_mv = 52.762044877576656
read_held1_mv = 799.836667124515
read_q1_mv = 799.9999785965997
halfselect_qb_mv = 112.01018797054971
halfselect_duty_max = 0.9989491757005453
halfselect_held1_mv = 799.8366671383133
snm0_mv = 452.3464143562329
snm1_mv = 219.52865231373252
leak_q1_pa = 0.04405053795689118
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13863489019613195

[nominal.sf]
write0_ns = 0.26465233701885715
write0_margin_mv = 420.54008827615473
write0_held_mv = 799.9928301862781
write1_ns = 0.5530931789365923
write1_margin_mv = 423.77612592733016
write1_held_mv = 799.9723130858856
margin_mv = 420.54008827615473
read0_ns = 1.7183956029455913
read_held0_mv = 799.9928303411418
read_q0_mv = 38.25543862600722
read_held1_mv = 799.9723127924141
read_q1_mv = 799.9993184479636
halfselect_qb_mv = 103.68421122462526
halfselect_duty_max = 0.9973621284589171
halfselect_held1_mv = 799.9723135918946
snm0_mv = 358.5270721224916
snm1_mv = 206.8301777193014
leak_q1_pa = 0.14905117138902696
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27640165827394825

[nominal.fs]
write0_ns = 0.8425514228544149
write0_margin_mv = 413.508613389452
write0_held_mv = 799.9999777401476
write1_ns = 0.8520596978786443
write1_margin_mv = 397.75400651624847
write1_held_mv = 796.4511038677857
margin_mv = 397.75400651624847
read0_ns = 7.8907962371641815
read_held0_mv = 799.999977740737
read_q0_mv = 52.13016611603993
read_held1_mv = 796.4511027196311
read_q1_mv = 799.9999981538627
halfselect_qb_mv = 125.73221757322185
halfselect_duty_max = 0.9729729723185301
halfselect_held1_mv = 796.4511027281047
snm0_mv = 408.0462502983291
snm1_mv = 111.54364104790095
leak_q1_pa = 0.013611110477049042
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05833355130427933

[fault_snm1_mv]
tt = 126.20341994057583
ss = 135.48516976892537
ff = 114.36500661803501
sf = 194.08915332946924
fs = 4.394977688868284e-07
