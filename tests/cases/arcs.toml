# statetables and the arcs expected from them, edge by edge, each with the condition of every
# Liberty timing group that holds it; input edges that leave every output alone are listed
# under lone with their side states (other inputs, then the outputs).
# A case without outputs has one output, Q unless output names it, that follows the node IQ

[c2_1]
inputs = ["A", "B"]
table = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
arcs = [
    { pin = "A", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["B"] },
    { pin = "A", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = ["!B"] },
    { pin = "B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["A"] },
    { pin = "B", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = ["!A"] },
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
    { pin = "A", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["B"] },
    { pin = "B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["A"] },
    { pin = "B", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = ["!A", "A"] },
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
    { pin = "A", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["B&RESET_B"] },
    { pin = "A", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = ["!B&RESET_B"] },
    { pin = "B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["A&RESET_B"] },
    { pin = "B", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = ["!A&RESET_B"] },
    { pin = "RESET_B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["A&B"] },
    { pin = "RESET_B", edge = "fall", output = "fall", type = "clear", sense = "positive_unate", when = ["(!A&B) | (A&!B)", "A&B"] },
]

# RO = C(RI, not AO), low during reset
[hs_1]
inputs = ["RI", "AO", "RESET_B"]
resets = ["RESET_B"]
output = "RO"
table = ["- - L : - : L", "H L H : - : H", "L H H : - : L", "L L H : - : N", "H H H : - : N"]
arcs = [
    { pin = "RI", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["!AO&RESET_B"] },
    { pin = "RI", edge = "fall", output = "fall", type = "combinational", sense = "positive_unate", when = ["AO&RESET_B"] },
    { pin = "AO", edge = "rise", output = "fall", type = "combinational", sense = "negative_unate", when = ["!RI&RESET_B"] },
    { pin = "AO", edge = "fall", output = "rise", type = "combinational", sense = "negative_unate", when = ["RI&RESET_B"] },
    { pin = "RESET_B", edge = "rise", output = "rise", type = "combinational", sense = "positive_unate", when = ["RI&!AO"] },
    { pin = "RESET_B", edge = "fall", output = "fall", type = "clear", sense = "positive_unate", when = ["(!RI&!AO) | (RI&AO)", "RI&!AO"] },
]

# G1 = R1&(!R2|IW), G2 = R2&(!R1|!IW): IW names the side that holds the grant while both
# requests are high. R1 falling with R2 high passes the grant to G2 where G1 held it (IW high)
# and moves no output where G2 held it
[mutex_1]
inputs = ["R1", "R2"]
node = "IW"
outputs = { G1 = "R1&(!R2|IW)", G2 = "R2&(!R1|!IW)" }
table = ["H L : - : H", "L H : - : L", "L L : - : N", "H H : - : N"]
arcs = [
    { pin = "R1", edge = "rise", output_pin = "G1", output = "rise", type = "combinational", sense = "positive_unate", when = ["!R2"] },
    { pin = "R1", edge = "fall", output_pin = "G1", output = "fall", type = "combinational", sense = "positive_unate", when = ["!R2", "R2"] },
    { pin = "R1", edge = "fall", output_pin = "G2", output = "rise", type = "combinational", sense = "negative_unate", when = ["R2"] },
    { pin = "R2", edge = "rise", output_pin = "G2", output = "rise", type = "combinational", sense = "positive_unate", when = ["!R1"] },
    { pin = "R2", edge = "fall", output_pin = "G1", output = "rise", type = "combinational", sense = "negative_unate", when = ["R1"] },
    { pin = "R2", edge = "fall", output_pin = "G2", output = "fall", type = "combinational", sense = "positive_unate", when = ["!R1", "R1"] },
]
lone = [
    { pin = "R1", edge = "rise", states = ["R2&!G1&G2"] },
    { pin = "R1", edge = "fall", states = ["R2&!G1&G2"] },
    { pin = "R2", edge = "rise", states = ["R1&G1&!G2"] },
    { pin = "R2", edge = "fall", states = ["R1&G1&!G2"] },
]
