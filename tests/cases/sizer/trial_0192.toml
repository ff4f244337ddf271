# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 192
batch = 12
seed = 1
tier = 1
area_um2 = 6.504600000000001
width_nm = 5860
height_nm = 1110
deck = 0
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 160
l5 = 225
w3 = 810
w5 = 1140

[violations]
hold_snm0 = -2.6290847913199
hold_snm1 = -0.9567466447519771
read_held0 = -7.999875501544569
read_held1 = -7.978326347876393
write_t0 = 0.96
write_t1 = -0.9822577284792101
halfselect_held1 = -7.978326347902523
halfselect_duty = -0.8179936902076002
write_read_16x2 = 0.8937640032994839

[nominal]

[nominal.tt]
write0_ns = 0.49231578916110763
write0_margin_mv = 419.54412293283406
write0_held_mv = 799.999333883114
write1_ns = 0.6409853453740055
write1_margin_mv = 427.0169869965983
write1_held_mv = 799.8484539384939
margin_mv = 419.54412293283406
read0_ns = 3.6540307695520653
read_held0_mv = 799.9993339069274
read_q0_mv = 50.476840638710335
read_held1_mv = 799.8484538702099
read_q1_mv = 799.9999696782438
halfselect_qb_mv = 103.26952908587265
halfselect_duty_max = 0.9994566198438406
halfselect_held1_mv = 799.8484539030301
snm0_mv = 435.02166003883445
snm1_mv = 242.69739601852797
leak_q1_pa = 0.02686441296635743
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8706332277121412

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = 10.62359967005161
write0_held_mv = 799.9996044665164
write1_ns = 0.7377601660684547
write1_margin_mv = 426.3365645555818
write1_held_mv = 799.4855362114798
margin_mv = 10.62359967005161
read0_ns = 42.125000000000014
read_held0_mv = 799.999604483905
read_q0_mv = 49.658071440657764
read_held1_mv = 799.4855360764552
read_q1_mv = 799.9999527937706
halfselect_qb_mv = 98.52433075550275
halfselect_duty_max = 0.9992821244522929
halfselect_held1_mv = 799.4855361187797
snm0_mv = 433.53808346137754
snm1_mv = 238.74876619394811
leak_q1_pa = 0.017937521856314226
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.720454452026638

[nominal.ff]
write0_ns = 0.3573150876142783
write0_margin_mv = 419.6677722464453
write0_held_mv = 799.9985004060578
write1_ns = 0.5789008455349034
write1_margin_mv = 411.2821088231519
write1_held_mv = 799.8634483986265
margin_mv = 411.2821088231519
read0_ns = 2.526003324382799
read_held0_mv = 799.9985004496293
read_q0_mv = 51.13359015385394
read_held1_mv = 799.8634483795045
read_q1_mv = 799.9999782802287
halfselect_qb_mv = 111.79730788696072
halfselect_duty_max = 0.9993090834468603
halfselect_held1_mv = 799.8634484063741
snm0_mv = 432.9417264681569
snm1_mv = 244.2419589818199
leak_q1_pa = 0.04265688373753643
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13424949922429166

[nominal.sf]
write0_ns = 0.28188223997675976
write0_margin_mv = 421.16798923504626
write0_held_mv = 799.98754971649
write1_ns = 0.5502305495202648
write1_margin_mv = 426.32553807822694
write1_held_mv = 799.9724587544843
margin_mv = 421.16798923504626
read0_ns = 8.553761093381425
read_held0_mv = 799.9875501544569
read_q0_mv = 42.46437661761135
read_held1_mv = 799.9724584593682
read_q1_mv = 799.9992615003724
halfselect_qb_mv = 103.68216465437185
halfselect_duty_max = 0.9964231308549643
halfselect_held1_mv = 799.972459450966
snm0_mv = 322.90847913199
snm1_mv = 198.2955293156876
leak_q1_pa = 0.14903273656396293
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27636747259013106

[nominal.fs]
write0_ns = 0.9868038206215726
write0_margin_mv = 412.8468611328301
write0_held_mv = 799.999964322818
write1_ns = 0.8871135760394964
write1_margin_mv = 397.1524852875038
write1_held_mv = 797.8326359751985
margin_mv = 397.1524852875038
read0_ns = 8.3349972327387
read_held0_mv = 799.9999643235967
read_q0_mv = 47.95315516523191
read_held1_mv = 797.8326347876392
read_q1_mv = 799.9999978863424
halfselect_qb_mv = 109.07164154381324
halfselect_duty_max = 0.9936993690207601
halfselect_held1_mv = 797.8326347902523
snm0_mv = 431.89377504881617
snm1_mv = 155.67466447519772
leak_q1_pa = 0.01028738844071341
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.04408897440111812

[fault_snm1_mv]
tt = 159.29860296879517
ss = 156.75317911227475
ff = 157.58479312372742
sf = 191.0167552676693
fs = 17.743311614550212
