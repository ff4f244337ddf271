# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 150
batch = 9
seed = 1
tier = 2
area_um2 = 6.105
width_nm = 5550
height_nm = 1100
deck = 1
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 275
l2 = 260
l3 = 275
l4 = 175
l5 = 195
w3 = 480
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.0776840891282
misses = 0
mean = 462.7198352293695
sigma = 9.078675399903522

[screen.rows."hold_snm1@ss"]
worst = 206.19599231765864
misses = 0
mean = 228.8433286983327
sigma = 8.016469561956894

[screen.rows."read_held0@ss"]
worst = 799.999649068038
misses = 0
mean = 799.9998027115165
sigma = 6.075146624572281e-05

[screen.rows."read_held1@ss"]
worst = 799.0346279582861
misses = 0
mean = 799.3938885781032
sigma = 0.16817076668827693

[screen.rows."write_t0@ss"]
worst = 0.8377908355276205
misses = 0
mean = 0.6604162228432543
sigma = 0.08134577766606527

[screen.rows."write_t1@ss"]
worst = 0.8657731047066903
misses = 0
mean = 0.791820607946662
sigma = 0.04057395015588458

[screen.rows."halfselect_held1@ss"]
worst = 799.0346280676799
misses = 0
mean = 799.3938886507062
sigma = 0.16817076326247374

[screen.rows."halfselect_duty@ss"]
worst = 0.9975677551701665
misses = 0
mean = 0.9989831765803198
sigma = 0.0005454683866210268
edge = 0.9973467714204567

[screen.rows."write_read_16x2@ss"]
worst = 416.4804594550164
misses = 0
mean = 417.2185566808784
sigma = 0.3541816386986202
read0_ns_mean = 6.335429118265871
read0_ns_sigma = 2.9001670808861513
edge = 15.035930360924326

[violations]
hold_snm0 = -3.1065043030115866
hold_snm1 = -0.47376444672416423
read_held0 = -7.9999523592853725
read_held1 = -7.963434667295797
write_t0 = -0.9816935407465625
write_t1 = -0.9823059014262929
halfselect_held1 = -7.963434667552227
halfselect_duty = -0.5515632284283634
write_read_16x2 = -2.9736126706394437

[nominal]

[nominal.tt]
write0_ns = 0.46255158257447704
write0_margin_mv = 418.95717075825445
write0_held_mv = 799.9997141876072
write1_ns = 0.6478193267932113
write1_margin_mv = 425.2904162901683
write1_held_mv = 799.813395484942
margin_mv = 418.95717075825445
read0_ns = 3.615087439159339
read_held0_mv = 799.9997141965503
read_q0_mv = 52.20183676493757
read_held1_mv = 799.8133953557755
read_q1_mv = 799.9999325578451
halfselect_qb_mv = 96.69468808918771
halfselect_duty_max = 0.9990087011829019
halfselect_held1_mv = 799.8133954098089
snm0_mv = 468.6360339935964
snm1_mv = 224.30083529503833
leak_q1_pa = 0.06164188083579436
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 1.9977160767117126

[nominal.ss]
write0_ns = 0.6390750820304039
write0_margin_mv = 417.2222900556439
write0_held_mv = 799.9997904701529
write1_ns = 0.7645857239185858
write1_margin_mv = 424.49158262293054
write1_held_mv = 799.4825912355533
margin_mv = 417.2222900556439
read0_ns = 5.05642450231916
read_held0_mv = 799.9997904771872
read_q0_mv = 48.2143871001608
read_held1_mv = 799.4825909049681
read_q1_mv = 799.9999147539622
halfselect_qb_mv = 93.78308600847977
halfselect_duty_max = 0.9988830974325538
halfselect_held1_mv = 799.4825909697093
snm0_mv = 461.4935375360965
snm1_mv = 230.77133246737034
leak_q1_pa = 0.036217773571878276
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 5.494333788384678

[nominal.ff]
write0_ns = 0.34201860505916315
write0_margin_mv = 419.0891812013967
write0_held_mv = 799.9995339580307
write1_ns = 0.5904755033203202
write1_margin_mv = 410.82108149579955
write1_held_mv = 799.8135454326207
margin_mv = 410.82108149579955
read0_ns = 2.6570911424862516
read_held0_mv = 799.9995339726298
read_q0_mv = 56.086707043322136
read_held1_mv = 799.8135454029525
read_q1_mv = 799.9999422583245
halfselect_qb_mv = 101.87173939031688
halfselect_duty_max = 0.9985986538231373
halfselect_held1_mv = 799.8135454540922
snm0_mv = 469.5619430664754
snm1_mv = 210.2404378309838
leak_q1_pa = 0.10807001994683763
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.34011560456958795

[nominal.sf]
write0_ns = 0.26040297529535117
write0_margin_mv = 419.44866074962994
write0_held_mv = 799.9952357556555
write1_ns = 0.570581465133472
write1_margin_mv = 424.4517495877208
write1_held_mv = 799.9659034405865
margin_mv = 419.44866074962994
read0_ns = 1.9973192028228084
read_held0_mv = 799.9952359285372
read_q0_mv = 49.199988477603384
read_held1_mv = 799.9659029564067
read_q1_mv = 799.9988281497364
halfselect_qb_mv = 96.81847244250602
halfselect_duty_max = 0.9976358460262418
halfselect_held1_mv = 799.9659040648157
snm0_mv = 370.6504303011587
snm1_mv = 202.69882050966882
leak_q1_pa = 0.25052225918753557
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.4645704373113599

[nominal.fs]
write0_ns = 0.9153229626718797
write0_margin_mv = 412.21974819361145
write0_held_mv = 799.9999831320816
write1_ns = 0.8847049286853519
write1_margin_mv = 397.36126706394435
write1_held_mv = 796.3434587634137
margin_mv = 397.36126706394435
read0_ns = 7.3592426064167
read_held0_mv = 799.9999831323918
read_q0_mv = 42.18041485424976
read_held1_mv = 796.3434667295796
read_q1_mv = 799.9999949166028
halfselect_qb_mv = 121.63492063492073
halfselect_duty_max = 0.9670563228428364
halfselect_held1_mv = 796.3434667552227
snm0_mv = 429.51407218920946
snm1_mv = 107.37644467241643
leak_q1_pa = 0.023887142264200634
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.1023738541488547

[fault_snm1_mv]
tt = 112.24522631865523
ss = 126.07178904624436
ff = 95.46293368747813
sf = 188.14729319925507
fs = 2.5102284958632986e-07
