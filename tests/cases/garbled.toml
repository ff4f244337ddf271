[M1
type = "nfet_01v8"
w = 0.42
