# next_state names a pin that is not a data input: refused, naming this line.
[ff]
clocked_on = "CLK"
next_state = "D & SE"

[function]
Q = "IQ"
QB = "IQN"
