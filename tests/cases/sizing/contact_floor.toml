# lark_tspc_div2 with MNI at 0.29 um, under the least width that holds a
# contact (0.30 um): within the sizing file's limits, but the generator
# refuses to draw it.
cell = "lark_tspc_div2"
l = 0.13

[w]
MP1 = 1.24
MP2 = 0.92
MN1 = 0.78
MP3 = 0.73
MN2 = 0.92
MN3 = 0.69
MP4 = 1.24
MN4 = 0.69
MN5 = 0.92
MPI = 0.88
MNI = 0.29
