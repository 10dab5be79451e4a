# Gate voltage above 1.98 V at +3 dBm (open)

Enabled at ff_cold, the largest gate-to-channel voltage in the buffer is 2.03 V at +3 dBm, 50 mV over the rating. In power-down the inverter input is held at ground, so the coupled carrier swings it below ground and the hold nfet and the inverter see up to 2.76 V at ff_cold (2.59 V at typical). Holding the input at ground cannot avoid this while the carrier is present. A smaller pad-to-gate ratio would lower both figures but would cost squaring at -10 dBm.
