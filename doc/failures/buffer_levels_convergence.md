# Slow operating point of buffer_levels at ff_cold

At ff_cold every copy of the chain whose last stage idles with its output at ground needs true gmin stepping to find its operating point, and the 901-point DC sweep of d1's trip point repeated it at every point. Once the buffer benches drove the real core, `buffer_levels` took 5 min 52 s at ff_cold against about 10 s at the other corners. The stepping goes away when either device of the core's last stage or its gate clamp is removed, so the cause lies in the core's gate node and not in the buffer's hold switch, as first thought. Neither gmin, rshunt, vntol, abstol nor larger iteration limits helped.

The trip point is now bisected on the same 1 mV grid from -600 mV to 300 mV with one operating point a step, which takes 12 operating points. The margins are unchanged (87 mV at tt, 92 mV at ff_cold) and the bench takes 12 s at ff_cold.
