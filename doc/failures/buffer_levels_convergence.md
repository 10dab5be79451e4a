# Slow operating point of buffer_levels at ff_cold (open)

With the 100 um hold switch in place, each powered-down buffer needs true gmin stepping to find its operating point at ff_cold under the kit's compatibility mode, and the 901-point DC sweep of d1's trip point repeats it at every point. The bench then takes about 4 minutes at ff_cold against 7 to 10 seconds at the other corners. A 20 um hold switch converges directly, and neither a stiffer divider nor larger iteration limits helped. The figures are not affected.
