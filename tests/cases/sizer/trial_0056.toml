# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 56
batch = 3
seed = 1
tier = 1
area_um2 = 6.338100000000001
width_nm = 5710
height_nm = 1110
deck = 2
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 200
l2 = 270
l3 = 275
l4 = 260
l5 = 235
w3 = 640
w5 = 1140

[violations]
hold_snm0 = -2.8251147235748557
hold_snm1 = -1.0999048862218708
read_held0 = -7.999947593582655
read_held1 = -7.9821163028461255
write_t0 = 0.96
write_t1 = -0.9837396256953375
halfselect_held1 = -7.982116302862977
halfselect_duty = -0.8261918248087163
write_read_16x2 = 2.3211824465347433

[nominal]

[nominal.tt]
write0_ns = 0.46607593757294374
write0_margin_mv = 419.53801748577223
write0_held_mv = 799.9996404589075
write1_ns = 0.6408162246093951
write1_margin_mv = 425.9960042348564
write1_held_mv = 799.8488704495543
margin_mv = 419.53801748577223
read0_ns = 3.6213847898507936
read_held0_mv = 799.9996404730987
read_q0_mv = 50.541760195503635
read_held1_mv = 799.8488703991089
read_q1_mv = 799.999965430948
halfselect_qb_mv = 81.13792086300626
halfselect_duty_max = 0.9997471552342176
halfselect_held1_mv = 799.8488704199715
snm0_mv = 443.8196565909903
snm1_mv = 250.35012642693673
leak_q1_pa = 0.03132771334271309
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.0153459667713196

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -132.11824465347433
write0_held_mv = 799.9996281251223
write1_ns = 0.6720869265747069
write1_margin_mv = 425.22512934181555
write1_held_mv = 799.6562211233353
margin_mv = -132.11824465347433
read0_ns = 42.125000000000014
read_held0_mv = 799.9996281350768
read_q0_mv = 48.90229305486272
read_held1_mv = 799.6562210707693
read_q1_mv = 799.9999488898075
halfselect_qb_mv = 80.81985665253389
halfselect_duty_max = 0.9996835440397263
halfselect_held1_mv = 799.6562211001622
snm0_mv = 431.0639183317925
snm1_mv = 248.07220039414057
leak_q1_pa = 0.020098851336922487
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 3.0490498757195366

[nominal.ff]
write0_ns = 0.34919914804330254
write0_margin_mv = 419.65319951069233
write0_held_mv = 799.9996154087873
write1_ns = 0.5949453807337761
write1_margin_mv = 411.1007369751134
write1_held_mv = 799.8388589727136
margin_mv = 411.1007369751134
read0_ns = 2.4948198038006666
read_held0_mv = 799.9996154211342
read_q0_mv = 51.87585649996615
read_held1_mv = 799.8388589359356
read_q1_mv = 799.999974247715
halfselect_qb_mv = 82.1826570173172
halfselect_duty_max = 0.99968596175313
halfselect_held1_mv = 799.8388589515205
snm0_mv = 452.94150595330626
snm1_mv = 245.82470365809013
leak_q1_pa = 0.05208021301298779
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.1639065469364229

[nominal.sf]
write0_ns = 0.26607218445920644
write0_margin_mv = 402.4858750866354
write0_held_mv = 799.9947591615645
write1_ns = 0.5231029003760881
write1_margin_mv = 425.21160721902504
write1_held_mv = 799.9637779822325
margin_mv = 402.4858750866354
read0_ns = 18.72974951374259
read_held0_mv = 799.9947593582655
read_q0_mv = 41.95260492103453
read_held1_mv = 799.9637775161609
read_q1_mv = 799.9992378702709
halfselect_qb_mv = 81.20132900208456
halfselect_duty_max = 0.9987634243443608
halfselect_held1_mv = 799.9637780877655
snm0_mv = 342.51147235748556
snm1_mv = 202.6239594045506
leak_q1_pa = 0.16027838491526744
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.29721999692783496

[nominal.fs]
write0_ns = 0.8997875938125848
write0_margin_mv = 412.92861187533066
write0_held_mv = 799.9999749148562
write1_ns = 0.8130187152331274
write1_margin_mv = 397.3791530680979
write1_held_mv = 798.2116311077889
margin_mv = 397.3791530680979
read0_ns = 7.728305226046956
read_held0_mv = 799.9999749154256
read_q0_mv = 46.64396074833155
read_held1_mv = 798.2116302846125
read_q1_mv = 799.9999976428883
halfselect_qb_mv = 85.79243916570111
halfselect_duty_max = 0.9945191824808717
halfselect_held1_mv = 798.2116302862977
snm0_mv = 425.13870558380125
snm1_mv = 169.9904886221871
leak_q1_pa = 0.011088707852318316
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.04752321344331742

[fault_snm1_mv]
tt = 199.9745326956749
ss = 215.95747592305324
ff = 172.8533184933034
sf = 198.2720270514456
fs = 75.83072743158311
