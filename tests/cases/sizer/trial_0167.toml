# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 167
batch = 10
seed = 1
tier = 2
area_um2 = 6.348000000000002
width_nm = 5520
height_nm = 1150
deck = 1
place = 1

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
hold_snm0 = -2.9852648764773555
hold_snm1 = -0.5154545795628048
read_held0 = -7.999928303419366
read_held1 = -7.964511027163656
write_t0 = -0.9831489672939248
write_t1 = -0.9829588653304413
halfselect_held1 = -7.964511027248709
halfselect_duty = -0.6107297231853004
write_read_16x2 = -2.977540105784796

[nominal]

[nominal.tt]
write0_ns = 0.45371345862026224
write0_margin_mv = 420.2624606935299
write0_held_mv = 799.9995983089063
write1_ns = 0.6296809970692578
write1_margin_mv = 424.7387226022187
write1_held_mv = 799.8350827869549
margin_mv = 420.2624606935299
read0_ns = 3.500506742323239
read_held0_mv = 799.9995983211031
read_q0_mv = 51.710313629135804
read_held1_mv = 799.8350827124881
read_q1_mv = 799.9999731905268
halfselect_qb_mv = 103.36644032296215
halfselect_duty_max = 0.9992958977818489
halfselect_held1_mv = 799.8350827370919
snm0_mv = 454.68477888607794
snm1_mv = 230.77494115595343
leak_q1_pa = 0.027033930649622562
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8761701290304444

[nominal.ss]
write0_ns = 0.6328447879634815
write0_margin_mv = 418.58028555843697
write0_held_mv = 799.9997613156685
write1_ns = 0.7540373880391229
write1_margin_mv = 423.8752076266098
write1_held_mv = 799.479039423237
margin_mv = 418.58028555843697
read0_ns = 5.014476201851636
read_held0_mv = 799.9997613237045
read_q0_mv = 50.40765674082254
read_held1_mv = 799.4790389590307
read_q1_mv = 799.9999626029414
halfselect_qb_mv = 98.55806067816783
halfselect_duty_max = 0.9996486287564039
halfselect_held1_mv = 799.4790389917503
snm0_mv = 452.574082561509
snm1_mv = 237.01237234315363
leak_q1_pa = 0.017954387976359953
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.723684210526316

[nominal.ff]
write0_ns = 0.32774112200795
write0_margin_mv = 420.3155532247117
write0_held_mv = 799.9991151227969
write1_ns = 0.5692893845325386
write1_margin_mv = 410.97630988651025
write1_held_mv = 799.8366671362471
margin_mv = 410.97630988651025
read0_ns = 2.472337814163751
read_held0_mv = 799.9991151471065
read_q0_mv = 52.76204487756917
read_held1_mv = 799.8366671250085
read_q1_mv = 799.9999785965902
halfselect_qb_mv = 112.01018797054971
halfselect_duty_max = 0.9989472404122353
halfselect_held1_mv = 799.8366671388039
snm0_mv = 452.3464148023789
snm1_mv = 219.53078661638946
leak_q1_pa = 0.04402381237333941
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13855229287174714

[nominal.sf]
write0_ns = 0.2646524219658666
write0_margin_mv = 420.5400887446285
write0_held_mv = 799.9928301861175
write1_ns = 0.5530944636067119
write1_margin_mv = 423.7761257097205
write1_held_mv = 799.9723130858455
margin_mv = 420.5400887446285
read0_ns = 1.7183951024022406
read_held0_mv = 799.9928303419366
read_q0_mv = 38.255438625743324
read_held1_mv = 799.9723127924868
read_q1_mv = 799.9993184474986
halfselect_qb_mv = 103.68404537614444
halfselect_duty_max = 0.9973694700747728
halfselect_held1_mv = 799.9723135915722
snm0_mv = 358.52648764773556
snm1_mv = 206.8299941023576
leak_q1_pa = 0.14904050216202336
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763818731759258

[nominal.fs]
write0_ns = 0.8425516353037672
write0_margin_mv = 413.508605226848
write0_held_mv = 799.9999777401205
write1_ns = 0.8520567334779372
write1_margin_mv = 397.7540105784796
write1_held_mv = 796.4511038645117
margin_mv = 397.7540105784796
read0_ns = 7.890864590368736
read_held0_mv = 799.9999777406998
read_q0_mv = 52.13016611605032
read_held1_mv = 796.4511027163657
read_q1_mv = 799.9999981538841
halfselect_qb_mv = 125.8646677471638
halfselect_duty_max = 0.9729729723185301
halfselect_held1_mv = 796.4511027248709
snm0_mv = 408.04625259707615
snm1_mv = 111.54545795628049
leak_q1_pa = 0.013626903425101311
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05840101853056521

[fault_snm1_mv]
tt = 126.20056336611168
ss = 135.4864308338796
ff = 114.36583159369602
sf = 194.0891535299206
fs = 4.394977688868284e-07
