# Recorded attempts on unmet rows

Each attempt names the change, the run and its figure. All figures are schematic, from
`signoff sim signoff/ldo.toml steady` (or `quiescent`) at the corner given, with no mismatch.

## Ripple at 2 mA (specification: 20 mV peak to peak)

A pass unit carries about 0.25 mA at ss_cold but about 0.7 mA at tt and 1 mA at ff_hot, because the
array is sized for 16 units to carry 4 mA at 1.62 V and -40 C. One unit of the integral path is
therefore worth three to four times more current at tt and ff_hot, and the loop's latency from
the comparator's sampling edge to the new current is about 1.3 loop periods. The limit cycle of the
two integrators (the code and the 300 pF) then swings the code over three to six units.

| # | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | proportional path swept from one to five units (``make kp-sweep``, tt): 74, 61, 31, 27, 30 mV; four units kept | 27.2 mV | 16.2 mV | 31.9 mV |
| 2 | controller clock taken when the comparator has reset instead of at the floor tap (0.7 ns less latency), floor run during the comparator's reset (shorter period) | 24.3 mV | 29.6 mV | 36.5 mV |
| 3 | controller rebuilt on reset flops with a look-ahead enable: clock to THERM 1.0 to 0.68 ns at tt, 2.23 to 1.40 ns at ss; comparator 0.1 ns faster | 25.1 mV | 24.0 mV | 35.6 mV |
| 4 | UP gated into the controller per group, so the timer's UP drives 25 fF instead of 172 fF and the proportional path switches sooner after a decision | 12.7 mV | 13.0 mV | 23.7 mV |
| 5 | controller clock raised with the floor tap again, so its low phase always holds a floor (review R5); 0.4 ns more integral latency (the `make test` run of the README gives the same figures) | 16.1 mV | 16.6 mV | 31.6 mV |

A second sweep of the proportional path after attempt 4 gave, for two to six units, 34.9 / 25.3 /
12.7 / 10.7 mV at tt, 33.0 / 22.5 / 23.7 / 23.3 / 33.8 mV at ff_hot, and for four and five units
13.0 / 22.3 mV at ss_cold and 13.7 / 18.7 mV at ff_hot and 0.5 mA, so four units stay.

The row stays open at ff_hot. The next step that analysis points to is to make a unit's current depend less
on the corner, for example by driving the unit gates to a replica-biased low level instead of
ground, so that the integral step at tt and ff_hot comes near the ss_cold one.

## Input current at 1 mA, tt (specification: 400 uA)

| # | change | iq_ua | period |
|---|---|---|---|
| 1 | first whole circuit, controller as cell transistors (115.7 uA of it) | 542.3 | 1.45 ns |
| 2 | comparator's latch started one gate after its preamplifier, clock buffer removed (377 to 253 fJ a decision at tt); controller on reset flops (122.0 uA of it) | 521.7 | 1.38 ns |
| 3 | UP gated per group and a two-level clock gate in the controller (UP load 172 to 25 fF, CLK_CTL 40 to 11 fF; 129.1 uA of it) | 480.1 | 1.39 ns |
| 3 | the same in the `make test` run of the README, with the timer's controller clock raised at the floor tap (127.1 uA of it) | 475.8 | 1.39 ns |
