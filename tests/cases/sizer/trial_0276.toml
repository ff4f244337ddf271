# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 276
batch = 17
seed = 1
tier = 1
area_um2 = 6.050000000000001
width_nm = 5500
height_nm = 1100
deck = 1
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 335
l3 = 200
l4 = 210
l5 = 250
w3 = 555
w5 = 1035

[violations]
hold_snm0 = -2.614344606721461
hold_snm1 = -1.2123549126615851
read_held0 = -7.999907532882025
read_held1 = -7.981513300751381
write_t0 = 0.96
write_t1 = -0.984248629125378
halfselect_held1 = -7.981513300758438
halfselect_duty = -0.861099499225616
write_read_16x2 = 3.2277664340665426

[nominal]

[nominal.tt]
write0_ns = 0.4573807112157571
write0_margin_mv = 421.45105340406576
write0_held_mv = 799.9994617022382
write1_ns = 0.6297985868793035
write1_margin_mv = 424.98693299274237
write1_held_mv = 799.8458928438698
margin_mv = 421.45105340406576
read0_ns = 3.659527126564882
read_held0_mv = 799.9994617245238
read_q0_mv = 51.04345984783309
read_held1_mv = 799.8458928272618
read_q1_mv = 799.9999866705458
halfselect_qb_mv = 87.0530756668482
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8458928360023
snm0_mv = 417.0329588581648
snm1_mv = 275.63699206958495
leak_q1_pa = 0.02678114378651885
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8679346050062369

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -222.77664340665427
write0_held_mv = 799.9995468789627
write1_ns = 0.6453093115826789
write1_margin_mv = 424.1701409009583
write1_held_mv = 799.5729209095699
margin_mv = -222.77664340665427
read0_ns = 42.125000000000014
read_held0_mv = 799.9995468323749
read_q0_mv = 49.742978380101334
read_held1_mv = 799.572920691741
read_q1_mv = 799.9999731730704
halfselect_qb_mv = 85.59622253490643
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5729207054299
snm0_mv = 418.9994604271509
snm1_mv = 266.6881593153335
leak_q1_pa = 0.017845357325634626
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.706432020273282

[nominal.ff]
write0_ns = 0.34083853079476967
write0_margin_mv = 421.53885888316546
write0_held_mv = 799.999284328871
write1_ns = 0.5836129530306096
write1_margin_mv = 410.7431596041084
write1_held_mv = 799.8503035928771
margin_mv = 410.7431596041084
read0_ns = 2.4335354352921854
read_held0_mv = 799.9992843530637
read_q0_mv = 52.144017360625156
read_held1_mv = 799.8503035866403
read_q1_mv = 799.9999921360602
halfselect_qb_mv = 89.62343829140646
halfselect_duty_max = 0.9998825462535024
halfselect_held1_mv = 799.8503035922796
snm0_mv = 412.4094416464765
snm1_mv = 276.3312923429132
leak_q1_pa = 0.04241100256034497
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13347498023327764

[nominal.sf]
write0_ns = 0.27934515741484844
write0_margin_mv = 182.70637635240803
write0_held_mv = 799.9907530473168
write1_ns = 0.4644224822427674
write1_margin_mv = 424.12382610489396
write1_held_mv = 799.9669682096286
margin_mv = 182.70637635240803
read0_ns = 32.76663858259707
read_held0_mv = 799.9907532882025
read_q0_mv = 37.66423954808617
read_held1_mv = 799.9669679766513
read_q1_mv = 799.9996324699115
halfselect_qb_mv = 87.25990936783128
halfselect_duty_max = 0.9993042834103107
halfselect_held1_mv = 799.9669682673158
snm0_mv = 321.4344606721461
snm1_mv = 226.4612612870357
leak_q1_pa = 0.14899587866763922
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2762991230188434

[nominal.fs]
write0_ns = 0.8369921112624343
write0_margin_mv = 414.5579730811493
write0_held_mv = 799.9999671107495
write1_ns = 0.7875685437310977
write1_margin_mv = 397.403747525641
write1_held_mv = 798.1513300828332
margin_mv = 397.403747525641
read0_ns = 7.600596067551777
read_held0_mv = 799.9999671115042
read_q0_mv = 52.50793968138924
read_held1_mv = 798.151330075138
read_q1_mv = 799.9999991420489
halfselect_qb_mv = 91.3456596230726
halfselect_duty_max = 0.9980099499225616
halfselect_held1_mv = 798.1513300758438
snm0_mv = 374.03949717039586
snm1_mv = 181.2354912661585
leak_q1_pa = 0.009707771516505943
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.04160473781458106

[fault_snm1_mv]
tt = 193.06381809946615
ss = 211.64178255522955
ff = 166.46841945396363
sf = 218.76063550599602
fs = 56.099415279638585
