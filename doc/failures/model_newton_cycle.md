# Model integration stopped at a table cell edge

The first run of the `model` bench at tt stopped with "Newton did not converge in 40 rounds at 303.4 ps". The drain voltage alternated between 0.15599999 V and 0.15600024 V from one round to the next. The drain charge was then linear inside each 2 mV cell of its table, so the capacitance jumped at the cell edge at 0.156 V, and plain Newton stepped back and forth across that edge without settling.

The capacitance is now linear inside each cell, so the charge is quadratic there and its slope is continuous. The channel current is still bilinear in its 50 mV table and its slope still jumps at grid lines, so Newton's steps are halved after eight rounds, which settles on such an edge. The round limit of 40 is unchanged. The same run also showed the first drain impedance check at 4.8 GHz 1.8% off, against a 2% limit, because the simulated gate was held by the last stage while the model held it fixed. The impedance deck now holds the gate with a source as the model does, and the errors are below 0.1% at every corner.
