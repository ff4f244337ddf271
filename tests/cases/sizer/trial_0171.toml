# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 171
batch = 10
seed = 1
tier = 1
area_um2 = 6.010650000000001
width_nm = 5415
height_nm = 1110
deck = 2
place = 1
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 150
l3 = 285
l4 = 255
l5 = 340
w3 = 470
w5 = 1035

[violations]
hold_snm0 = -2.2210335595424042
hold_snm1 = -1.4797167055271618
read_held0 = -7.999820514833056
read_held1 = -7.984143185902965
write_t0 = 0.96
write_t1 = -0.9834546632772561
halfselect_held1 = -7.984143185913811
halfselect_duty = -0.8707130206227298
write_read_16x2 = 4.0217234409027816

[nominal]

[nominal.tt]
write0_ns = 98.0
write0_margin_mv = -271.4465204357139
write0_held_mv = 799.9988092010068
write1_ns = 0.5899342004521912
write1_margin_mv = 424.3888292101352
write1_held_mv = 799.8483053532632
margin_mv = -271.4465204357139
read0_ns = 42.125000000000014
read_held0_mv = 799.9988089707437
read_q0_mv = 49.71923927108791
read_held1_mv = 799.8483053115211
read_q1_mv = 799.999971113092
halfselect_qb_mv = 81.42550835969278
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8483053283031
snm0_mv = 385.9767993064273
snm1_mv = 275.1471917491772
leak_q1_pa = 0.026732088764802597
peer_leak_pa = 0.030854333844809734
leak_ratio_q1 = 0.8663965619630264

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -302.17234409027816
write0_held_mv = 799.998896675707
write1_ns = 0.5211274211986847
write1_margin_mv = 423.532111172629
write1_held_mv = 799.6451861581755
margin_mv = -302.17234409027816
read0_ns = 42.125000000000014
read_held0_mv = 799.9988953579348
read_q0_mv = 42.28490830919838
read_held1_mv = 799.6451861040007
read_q1_mv = 799.9999598531101
halfselect_qb_mv = 81.01140016070717
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6451861278432
snm0_mv = 378.47464334606127
snm1_mv = 267.10227281266657
leak_q1_pa = 0.017809972246984884
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.7011099235386005

[nominal.ff]
write0_ns = 0.336562164908484
write0_margin_mv = 414.23614980588764
write0_held_mv = 799.9986427105567
write1_ns = 0.587363038349892
write1_margin_mv = 410.6546819579682
write1_held_mv = 799.845755329966
margin_mv = 410.6546819579682
read0_ns = 2.751956763399633
read_held0_mv = 799.9986427924997
read_q0_mv = 59.08067348249763
read_held1_mv = 799.8457553075948
read_q1_mv = 799.9999770465868
halfselect_qb_mv = 82.59017649448
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8457553217437
snm0_mv = 393.023891231659
snm1_mv = 280.80132212073903
leak_q1_pa = 0.04222056732006152
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13287709748833704

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -146.47112971775445
write0_held_mv = 799.982073141123
write1_ns = 0.3868278098974969
write1_margin_mv = 423.45662816272176
write1_held_mv = 799.9631586998554
margin_mv = -146.47112971775445
read0_ns = 42.125000000000014
read_held0_mv = 799.9820514833056
read_q0_mv = 37.91154992193263
read_held1_mv = 799.9631582053653
read_q1_mv = 799.9992657424078
halfselect_qb_mv = 81.54117120502171
halfselect_duty_max = 0.998971302062273
halfselect_held1_mv = 799.9631587464033
snm0_mv = 282.10335595424044
snm1_mv = 207.97167055271618
leak_q1_pa = 0.14901166238423524
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.2763269479844513

[nominal.fs]
write0_ns = 1.3138707079378644
write0_margin_mv = 405.924300946475
write0_held_mv = 799.9999210668724
write1_ns = 0.8272668361371984
write1_margin_mv = 397.5577293616187
write1_held_mv = 798.4143186423555
margin_mv = 397.5577293616187
read0_ns = 10.621092524122687
read_held0_mv = 799.9999210687434
read_q0_mv = 37.85499146905359
read_held1_mv = 798.4143185902965
read_q1_mv = 799.9999981040675
halfselect_qb_mv = 83.44023585848497
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.4143185913811
snm0_mv = 403.6520704035399
snm1_mv = 255.68338003671386
leak_q1_pa = 0.009126813887982976
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.039115064643475805

[fault_snm1_mv]
tt = 251.23215718821513
ss = 251.0486695647761
ff = 244.50000177360565
sf = 204.97742140703565
fs = 162.99150899237452
