# Bias settling too slow with a large coupling capacitor

A 3 pF coupling capacitor with a 10 kohm feedback resistor gave an open-loop time constant of about 30 ns, and the bias took 34 ns to settle. The capacitor was cut to about 1 pF and the resistor to about 4 kohm. The bias now settles in 10 ns at typical and at most 13.5 ns at the corners, and the phase margin stays above 85 degrees.
