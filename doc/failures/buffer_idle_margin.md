# Buffer idle level too close to d1's trip point

With an inverter pfet three times the nfet, the buffer idled at 0.88 V at typical while d1 of `scpa_driver` trips at 0.84 V, a margin of about 45 mV. The series header takes much of the pfet's strength, and d1's trip point sits only slightly below mid-supply. The inverter pfet was raised to eight times the nfet, with the header at twice the inverter pfet and the footer at twice the inverter nfet. The margin is now 100 mV at typical (95 mV to 107 mV over ten mismatch samples) and 43 mV at ss_cold.
