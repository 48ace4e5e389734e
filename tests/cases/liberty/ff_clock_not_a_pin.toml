# The clock names no input pin of saff_nand_1: refused, naming this line.
[ff]
clocked_on = "CK"
next_state = "D"

[function]
Q = "IQ"
QB = "IQN"
