# lark_pgen with sizing-loop groups: the delay inverter's length and
# depth as parameter groups beside one width group.
cell = "lark_pgen"
l = 0.13            # every device but the delay inverter's
drive = 1           # fingers of the output inverter (1 to 4)

[delay]             # the stacked delay inverter CK -> CKD
l = 0.25            # channel length of its devices
depth = 2           # devices in series in each half (1 to 4; 2 = double-stacked)

[w]
MND = 0.30          # delay inverter, each NMOS of the stack
MPD = 0.40          # delay inverter, each PMOS of the stack
MNA = 0.74          # NAND, NMOS on CK
MNB = 0.74          # NAND, NMOS on CKD
MPA = 0.60          # NAND, PMOS on CK
MPB = 0.60          # NAND, PMOS on CKD
MNO = 0.60          # output inverter nand -> P, each finger
MPO = 1.00
MNC = 0.40          # complement inverter P -> PN
MPC = 0.60

# the delay inverter's length and depth as variables of the sizing loop
[groups.delay_length]
param = "delay.l"
range = [0.13, 1.0]

[groups.delay_depth]
param = "delay.depth"
range = [1, 4]

[groups.nand]
devices = ["MNA", "MNB", "MPA", "MPB"]
range = [0.5, 1.2]
