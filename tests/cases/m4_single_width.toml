[M1]
type = "nfet_01v8"
w = 0.42
l = 0.15

[M2]
type = "nfet_01v8"
w = 0.42
l = 0.15

[M3]
type = "pfet_01v8_hvt"
w = 0.42
l = 0.15

[M4]
type = "nfet_01v8"
w = 0.42
l = 0.15

[M5]
type = "pfet_01v8_hvt"
w = 0.42
l = 0.30
