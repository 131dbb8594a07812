# lark_tspc_div2 at k = 9 of the sizing loop's first run: every width is
# within the template's limits, yet PDKMaster's geometry asserts while the
# generator draws it.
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
MNI = 0.54
