# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 123
batch = 7
seed = 1
tier = 2
area_um2 = 6.330500000000001
width_nm = 5755
height_nm = 1100
deck = 2
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 185
l2 = 325
l3 = 215
l4 = 160
l5 = 195
w3 = 445
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 437.40456409145924
misses = 0
mean = 453.285917114031
sigma = 8.903206798136218

[screen.rows."hold_snm1@ss"]
worst = 218.64534821377256
misses = 0
mean = 232.14249014745647
sigma = 7.474388341926167

[screen.rows."read_held0@ss"]
worst = 799.9996101447584
misses = 0
mean = 799.9997396865547
sigma = 6.697941327657419e-05

[screen.rows."read_held1@ss"]
worst = 799.1150558534794
misses = 0
mean = 799.4748399796749
sigma = 0.13989411072025384

[screen.rows."write_t0@ss"]
worst = 0.41736921299500374
misses = 0
mean = 0.39804130213530214
sigma = 0.012769527189731934

[screen.rows."write_t1@ss"]
worst = 0.7739235137361646
misses = 0
mean = 0.7142620194712853
sigma = 0.025453529253787268

[screen.rows."halfselect_held1@ss"]
worst = 799.1150559615343
misses = 0
mean = 799.4748400190567
sigma = 0.13989425722858156

[screen.rows."halfselect_duty@ss"]
worst = 0.9982097186148167
misses = 0
mean = 0.9991426717024297
sigma = 0.0004034045036818079
edge = 0.9979324581913842

[screen.rows."write_read_16x2@ss"]
worst = 419.74684201555095
misses = 0
mean = 420.04018903386947
sigma = 0.1685291206619338
read0_ns_mean = 2.4558142896978734
read0_ns_sigma = 0.752363473801768
edge = 4.712904711103178

[violations]
hold_snm0 = -2.994443630406899
hold_snm1 = -0.5194419848562021
read_held0 = -7.999927790553702
read_held1 = -7.965575045887057
write_t0 = -0.9908933282558863
write_t1 = -0.9847846874141976
halfselect_held1 = -7.96557504632776
halfselect_duty = -0.6066637085229154
write_read_16x2 = -2.9638160278369527

[nominal]

[nominal.tt]
write0_ns = 0.2770607538337444
write0_margin_mv = 420.44267417359066
write0_held_mv = 799.999590903164
write1_ns = 0.605935228617696
write1_margin_mv = 425.8034474611644
write1_held_mv = 799.837107568628
margin_mv = 420.44267417359066
read0_ns = 1.5290284808050956
read_held0_mv = 799.9995909257847
read_q0_mv = 69.04113146593144
read_held1_mv = 799.8371073668613
read_q1_mv = 799.9997538558133
halfselect_qb_mv = 103.43178794731948
halfselect_duty_max = 0.9990225695073605
halfselect_held1_mv = 799.8371075809189
snm0_mv = 459.78607388853607
snm1_mv = 223.18679399649673
leak_q1_pa = 0.40155140497433184
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 13.014287521434795

[nominal.ss]
write0_ns = 0.39668104753214095
write0_margin_mv = 420.0566533996186
write0_held_mv = 799.9997572293298
write1_ns = 0.7161844337366148
write1_margin_mv = 425.2383491721965
write1_held_mv = 799.4859047395205
margin_mv = 420.0566533996186
read0_ns = 2.1710317512777664
read_held0_mv = 799.9997572423033
read_q0_mv = 61.95779758266385
read_held1_mv = 799.4859050952267
read_q1_mv = 799.9998541487447
halfselect_qb_mv = 98.48365877302321
halfselect_duty_max = 0.9993011876940727
halfselect_held1_mv = 799.4859052173982
snm0_mv = 454.62951293391484
snm1_mv = 231.95815110621686
leak_q1_pa = 0.09600415080968094
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 14.560256515662255

[nominal.ff]
write0_ns = 0.18297464743586822
write0_margin_mv = 419.0717917842999
write0_held_mv = 799.9990984250073
write1_ns = 0.5304682652025576
write1_margin_mv = 410.2911071596288
write1_held_mv = 799.8377033606796
margin_mv = 410.2911071596288
read0_ns = 1.1632211394368284
read_held0_mv = 799.9990984735081
read_q0_mv = 73.78595708032074
read_held1_mv = 799.8377031226296
read_q1_mv = 799.9995620038461
halfselect_qb_mv = 112.11653507502798
halfselect_duty_max = 0.9984151804819703
halfselect_held1_mv = 799.8377035267205
snm0_mv = 460.5838492997774
snm1_mv = 210.9596130555676
leak_q1_pa = 1.6980763583446246
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 5.344176151146582

[nominal.sf]
write0_ns = 0.16603760774108878
write0_margin_mv = 418.861296285239
write0_held_mv = 799.9927789840858
write1_ns = 0.5176887489508175
write1_margin_mv = 424.96014740590283
write1_held_mv = 799.9656924485507
margin_mv = 418.861296285239
read0_ns = 0.9644374039770298
read_held0_mv = 799.9927790553702
read_q0_mv = 25.762729718164664
read_held1_mv = 799.9656889187462
read_q1_mv = 799.9925178703121
halfselect_qb_mv = 103.72700100181918
halfselect_duty_max = 0.9935485757887363
halfselect_held1_mv = 799.9656962578873
snm0_mv = 359.4443630406899
snm1_mv = 180.6337432676724
leak_q1_pa = 2.543088352749412
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.715899232394832

[nominal.fs]
write0_ns = 0.45533358720568984
write0_margin_mv = 417.75511808044035
write0_held_mv = 799.9999767048524
write1_ns = 0.7607656292901197
write1_margin_mv = 396.38160278369526
write1_held_mv = 796.5574954040203
margin_mv = 396.38160278369526
read0_ns = 2.561223929236661
read_held0_mv = 799.9999767058874
read_q0_mv = 73.30557912758395
read_held1_mv = 796.5575045887057
read_q1_mv = 799.9999891471334
halfselect_qb_mv = 124.13620788121084
halfselect_duty_max = 0.9725663708522916
halfselect_held1_mv = 796.5575046327759
snm0_mv = 411.7621553743883
snm1_mv = 111.9441984856202
leak_q1_pa = 0.07649870320536323
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.32785160678772557

[fault_snm1_mv]
tt = 123.40052120771573
ss = 132.12882420934181
ff = 111.1680422045245
sf = 171.1050394172815
fs = 5.863858847480386e-07
