# An asynchronous clear is not supported: refused, naming this line.
[ff]
clocked_on = "CLK"
next_state = "D"
clear = "D"

[function]
Q = "IQ"
QB = "IQN"
