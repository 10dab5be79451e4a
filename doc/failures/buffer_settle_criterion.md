# Settling criterion defeated by switch rectification

The first settling criterion in `buffer_start` also required the cycle means of the buffer's output and input to agree, since the feedback resistor carries no mean current once the bias has settled. The feedback switch is nonlinear under the carrier, so a settled buffer still showed a 60 mV offset and every run printed the run length. The criterion now only requires the final bias to lie in the middle half of the supply. An input node stuck near ground, as with the feedback resistor tied to the pad, still prints 38.95 ns.
