# statetables and the arcs expected from them, edge by edge; input edges that leave the
# output alone are listed under lone with their side states (other inputs, then the output)

[c2_1]
inputs = ["A", "B"]
table = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
arcs = [
    { pin = "A", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "B" },
    { pin = "A", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = "!B" },
    { pin = "B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "A" },
    { pin = "B", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = "!A" },
]
lone = [
    { pin = "A", edge = "rise", states = ["!B&!Q", "B&Q"] },
    { pin = "A", edge = "fall", states = ["!B&!Q", "B&Q"] },
    { pin = "B", edge = "rise", states = ["!A&!Q", "A&Q"] },
    { pin = "B", edge = "fall", states = ["!A&!Q", "A&Q"] },
]

# A is the plus input: it helps Q rise and never makes it fall
[c2asym_1]
inputs = ["A", "B"]
table = ["H H : - : H", "- L : - : L", "L H : - : N"]
arcs = [
    { pin = "A", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "B" },
    { pin = "B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "A" },
    { pin = "B", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = "" },
]
lone = [
    { pin = "A", edge = "rise", states = ["!B&!Q", "B&Q"] },
    { pin = "A", edge = "fall", states = ["!B&!Q", "B&Q"] },
    { pin = "B", edge = "rise", states = ["!A&!Q"] },
    { pin = "B", edge = "fall", states = ["!A&!Q"] },
]

[c2r_1]
inputs = ["A", "B", "RESET_B"]
resets = ["RESET_B"]
table = ["- - L : - : L", "L L H : - : L", "H H H : - : H", "L H H : - : N", "H L H : - : N"]
arcs = [
    { pin = "A", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "B&RESET_B" },
    { pin = "A", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = "!B&RESET_B" },
    { pin = "B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "A&RESET_B" },
    { pin = "B", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = "!A&RESET_B" },
    { pin = "RESET_B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "A&B" },
    { pin = "RESET_B", edge = "fall", output = "fall", type = "clear", sense = "positive_unate", when = "" },
]

# RO = C(RI, not AO), low during reset
[hs_1]
inputs = ["RI", "AO", "RESET_B"]
resets = ["RESET_B"]
output = "RO"
table = ["- - L : - : L", "H L H : - : H", "L H H : - : L", "L L H : - : N", "H H H : - : N"]
arcs = [
    { pin = "RI", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "!AO&RESET_B" },
    { pin = "RI", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = "AO&RESET_B" },
    { pin = "AO", edge = "rise", output = "fall", type = "combinational", sense = "negative_unate", when = "!RI&RESET_B" },
    { pin = "AO", edge = "fall", output = "rise", type = "combinational", sense = "negative_unate", when = "RI&RESET_B" },
    { pin = "RESET_B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = "RI&!AO" },
    { pin = "RESET_B", edge = "fall", output = "fall", type = "clear", sense = "positive_unate", when = "" },
]
