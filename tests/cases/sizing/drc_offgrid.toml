# lark_tspc_div2 at its start sizing but for MN1 = 0.305 um: on the kit's
# 5 nm grid, yet the generator centres MN1's contacts on 2.5 nm, so the
# kit's deck fails it (cont_drw_Offgrid).
cell = "lark_tspc_div2"
l = 0.13

[w]
MP1 = 1.00
MP2 = 1.00
MN1 = 0.305
MP3 = 0.80
MN2 = 0.74
MN3 = 0.74
MP4 = 1.00
MN4 = 0.74
MN5 = 0.74
MPI = 1.00
MNI = 0.60
