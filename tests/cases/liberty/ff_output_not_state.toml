# A flip-flop's output must be the state or its complement: refused, naming this line.
[ff]
clocked_on = "CLK"
next_state = "D"

[function]
Q = "IQ"
QB = "D"
