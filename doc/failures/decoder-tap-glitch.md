# Decoder switching moves every tap during the decision

## Failure

With the DAC code changed just after the CLK rise, every tap moved by 20 to 45 mV during
the comparators' decision window (32 mV at slow_cold in the DAC lag bench).

## Cause

Each code change switches nine fine gates, whose channel charge lands on the taps, and the
turn-off charge arrives before the turn-on charge. Equal pfet widths, tap-side dummies and
skewed drivers only changed the sign or the mix of the peaks.

## Fix

The engine presents each new code on the CLK fall, when the sampler starts tracking and no
comparator is deciding. The glitch in the decision window then drops to 3.9 mV. The sample
instant is unchanged, so the latency L of the sweep is the same.
