# Bias start-up latch

In the first start-up branch the latch inverter used a pfet_01v8 pull-up, xc_hold was 5 x 5 um and xp_sense was a full copy of the mirror. During both 1 us and 100 us ramps kick_n sat at about 0.4 of vdd, close to the inverter's trip point. The regular pfet (threshold near 1 V at ss, -40 C) could not drive kick high at those supplies, so xn_hold stayed off and kick_n was set by the drain capacitance and leakage of the large xp_sense. The latch could have released before the core ran.

The pull-up is now pfet_01v8_lvt, xc_hold is 10 x 10 um and xp_sense is a half copy. In the cases checked (ss at -40 C with 1 us and 100 us ramps, ff at -40 C with a 10 ns ramp), kick_n stays below 0.18 of vdd until the core carries 1 uA.

On a 100 us ramp at 27 C and above, the latch still releases early, at 0.3 to 0.55 V of supply with under 1 uA in the core, because xn_hold has little gate drive there. The core then finishes alone, since its zero-current state is unstable. Every start-up case settles, so this was left as it is.
