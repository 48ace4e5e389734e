# saff_nand_1's pins: a valid flip-flop table (the case just inside).
[ff]
clocked_on = "CLK"
next_state = "D"

[function]
Q = "IQ"
QB = "IQN"
