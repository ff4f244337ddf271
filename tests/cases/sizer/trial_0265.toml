# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 265
batch = 16
seed = 1
tier = 2
area_um2 = 7.19375
width_nm = 5755
height_nm = 1250
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 200
l4 = 345
l5 = 195
w3 = 810
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 423.40183203020104
misses = 0
mean = 441.625530296993
sigma = 8.489807084745351

[screen.rows."hold_snm1@ss"]
worst = 234.4195765990835
misses = 0
mean = 256.8514297377417
sigma = 8.744131298573446

[screen.rows."read_held0@ss"]
worst = 799.9995609226611
misses = 0
mean = 799.9997206075831
sigma = 7.382424959298066e-05

[screen.rows."read_held1@ss"]
worst = 799.6743283493616
misses = 0
mean = 799.7759485170471
sigma = 0.04831687359267368

[screen.rows."write_t0@ss"]
worst = 0.8268119396480706
misses = 0
mean = 0.646900869303366
sigma = 0.08199281611525067

[screen.rows."write_t1@ss"]
worst = 0.7603179174052883
misses = 0
mean = 0.7325133505330855
sigma = 0.019344023632791044

[screen.rows."halfselect_held1@ss"]
worst = 799.6743283648279
misses = 0
mean = 799.7759485264853
sigma = 0.04831687349090619

[screen.rows."halfselect_duty@ss"]
worst = 0.9996839435771108
misses = 0
mean = 0.9999799925135449
sigma = 7.139020635723258e-05
edge = 0.9997658218944732

[screen.rows."write_read_16x2@ss"]
worst = 415.99413525990747
misses = 0
mean = 416.74942458646854
sigma = 0.3871189152009335
read0_ns_mean = 7.026720113846987
read0_ns_sigma = 3.676991078988288
edge = 18.057693350811853

[violations]
hold_snm0 = -3.19857664058319
hold_snm1 = -0.6554970593531454
read_held0 = -7.999966894717737
read_held1 = -7.978538736717812
write_t0 = -0.9819595173086235
write_t1 = -0.9843316060158398
halfselect_held1 = -7.978538724574119
halfselect_duty = -0.6833385275155301
write_read_16x2 = -2.9827822994869098

[nominal]

[nominal.tt]
write0_ns = 0.45137135179692045
write0_margin_mv = 418.4128152809357
write0_held_mv = 799.9997259571768
write1_ns = 0.6385054236530152
write1_margin_mv = 425.3909795137868
write1_held_mv = 799.8981235819057
margin_mv = 418.4128152809357
read0_ns = 3.7313859507358274
read_held0_mv = 799.9997259649899
read_q0_mv = 50.45893250782657
read_held1_mv = 799.8981235694658
read_q1_mv = 799.9999906164294
halfselect_qb_mv = 77.72949726972088
halfselect_duty_max = 0.9996759025380015
halfselect_held1_mv = 799.8981235750848
snm0_mv = 443.7948636210959
snm1_mv = 245.61186465146525
leak_q1_pa = 0.026978460155972772
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8744214915239943

[nominal.ss]
write0_ns = 0.6268871513510952
write0_margin_mv = 416.79765873062956
write0_held_mv = 799.9997076828839
write1_ns = 0.7271420414409846
write1_margin_mv = 424.503806610806
write1_held_mv = 799.8006423202913
margin_mv = 416.79765873062956
read0_ns = 5.44863088435703
read_held0_mv = 799.99970769321
read_q0_mv = 49.6158053729725
read_held1_mv = 799.8006423560611
read_q1_mv = 799.9999839443105
halfselect_qb_mv = 77.3826630103596
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8006423645701
snm0_mv = 441.5279584059813
snm1_mv = 258.6626674253484
leak_q1_pa = 0.017802213425188035
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.70064371946907

[nominal.ff]
write0_ns = 0.3395108533666651
write0_margin_mv = 418.4855928347107
write0_held_mv = 799.9997205843548
write1_ns = 0.5924411816825739
write1_margin_mv = 411.71371713765416
write1_held_mv = 799.8324037593588
margin_mv = 411.71371713765416
read0_ns = 2.6419025206901523
read_held0_mv = 799.9997205914893
read_q0_mv = 51.12054936974928
read_held1_mv = 799.8324037527334
read_q1_mv = 799.9999936844304
halfselect_qb_mv = 78.564463997127
halfselect_duty_max = 0.9989380650222301
halfselect_held1_mv = 799.8324037562269
snm0_mv = 435.86440739042564
snm1_mv = 216.8839767936598
leak_q1_pa = 0.04420817093032075
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13913250842790284

[nominal.sf]
write0_ns = 0.2560848332873835
write0_margin_mv = 418.5570437901146
write0_held_mv = 799.9966893887001
write1_ns = 0.5756070560171054
write1_margin_mv = 424.34220027194544
write1_held_mv = 799.975740587403
margin_mv = 418.5570437901146
read0_ns = 1.9867874051424508
read_held0_mv = 799.9966894717737
read_q0_mv = 41.36893521727208
read_held1_mv = 799.9757403390835
read_q1_mv = 799.999778500958
halfselect_qb_mv = 77.80644634997728
halfselect_duty_max = 0.9996080687269568
halfselect_held1_mv = 799.9757404774401
snm0_mv = 379.857664058319
snm1_mv = 231.44970433266658
leak_q1_pa = 0.1489819959022906
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2762719900614844

[nominal.fs]
write0_ns = 0.902024134568828
write0_margin_mv = 411.8240930821082
write0_held_mv = 799.9999773745192
write1_ns = 0.7834196992080109
write1_margin_mv = 398.278229948691
write1_held_mv = 797.8538736714623
margin_mv = 398.278229948691
read0_ns = 8.738052405926211
read_held0_mv = 799.9999773749432
read_q0_mv = 47.950400882938844
read_held1_mv = 797.8538736717812
read_q1_mv = 799.9999993315602
halfselect_qb_mv = 89.9287923854849
halfselect_duty_max = 0.9802338527515531
halfselect_held1_mv = 797.853872457412
snm0_mv = 382.2296634236917
snm1_mv = 125.54970593531453
leak_q1_pa = 0.014285903754815314
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06122530584417328

[fault_snm1_mv]
tt = 175.7534334420438
ss = 208.80156419699426
ff = 135.32374671796254
sf = 222.08634901000576
fs = 42.70134813420623
