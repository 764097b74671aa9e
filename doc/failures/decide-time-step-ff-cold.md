# Decide bench turned by long time steps with ff devices at -40 C

## Failure

In the CI run of commit 9cd91a8 the row decision_low_tap failed, and with it both planted
comparator faults, which can catch nothing while the row fails without them. Run again with
`signoff sim signoff/venrank.toml decide --corner fast_hot` on 2026-12-23, the run at -40 C
stopped with "a comparator decided the wrong way 5 mV from its trip (timed decision 3)":
comparator 63, 5 mV below its bisected trip after a high decision, came out high. The runs
at tt and slow_cold (both temperatures) and at fast_hot and 85 C gave figures.

## Cause

The bench ran the trapezoidal rule with no step limit, so through a decision ngspice took
steps long enough for the race between dp and dn to depend on where the steps fell, as in
the whole-circuit decks (design failure note "Decisions near a trip turned by long time
steps"). Copies of the fast_hot, -40 C deck, run outside `signoff`, gave the figures below.

| setting                                               | trip0_mv | trip63_mv | timed decisions | CPU s |
|-------------------------------------------------------|----------|-----------|-----------------|-------|
| no step limit (the committed deck)                     | 742.53   | not printed | 3 wrong        |       |
| 50 ps limit                                            | 742.53   | not printed | 3 wrong        | 199   |
| 20 ps limit                                            | 742.53   | 1047.27   | all right       |       |
| 10 ps limit                                            | 742.53   | 1047.27   | all right       | 556   |
| no step limit, strobe drivers at their first size      | 742.60   | 1079.35   | all right       |       |

The 20 ps and 10 ps runs agree to the last digit. Without a limit the bisection of
comparator 63 ended 32 mV from that trip with the first strobe drivers, so the bench was
already wrong there before the drivers were enlarged, and only the timed decision made it
visible. At tt and -40 C the same limit moved trip63_mv from 1045.4 to 1049.4 mV.

## Fix

The decide bench limits the step to 20 ps. With that limit the stop at the first pause
(3 ns, on the CLK fall) was passed over at fast_hot and 85 C, so every pause now falls
10 ps ahead of the CLK fall that it stands for, where no source sets a breakpoint. With
both changes the bench gave figures at every corner and both temperatures (section 4 of
the datasheet gives them and names the runs).
