# fine_dac_budget (the plan's fine DAC budget and R5's band span margin), attempt 1: the fine unit at 0.63

The budget (architecture, section 4's budget table): fine LSB at most 1.0 MHz at 4 GHz at tt and
1.5 MHz at any corner, fine range at least 1.6 band steps (R9). The locked row band_overlap (at
least 10 % of a fine range) is met today with LSB 1.557 MHz at tt, 3.38 MHz at ss and a fine range
of about 1.28 band steps.

What was changed (on a copy, not committed): every fine DAC capacitor of `spice/dco.sp` (Cf0 to Cf6)
scaled by 0.63, the ratio of the budget's 1.0 MHz to today's 1.557 MHz at tt. Band bank, switches
and the logic unchanged.

What it gave, 2026-12-23 (`make start CORNER=tt` and `CORNER=ss` on the copy: the model bench's short
transistor runs, schematic; both beside a full CI on 8 cores):

| | tt | ss |
|---|---|---|
| fine LSB at the 4 GHz band (MHz) | 0.959 (band 49) | 2.084 (band 62) |
| fine range / band step (the fitted law's dco_rf x 127) | 0.83 | 0.81 |
| fine range / band step of the shipped DAC, same measure (`make start` at tt on the clean tree, 2026-12-23) | 1.37 | not run |
| least 16-code step / mean step | 0.960 | 0.933 |

(The model's cold start in those runs failed to start: the two runs built the model's simulator in
one folder at the same time and one overwrote the other's file; the transistor figures above come
before it and are not touched by it.)

So the LSB budget is met at tt, missed at ss by 39 %, and the fine range falls below one band step:
adjacent bands no longer overlap (on the range bench's measure, 1.28 x 0.63 = 0.81 band steps: a gap of about 19 % of a band step), so band_overlap (at least 10 %)
would fail at every corner and some targets could not be reached. Not taken.

Why (analysis, range bench figures of the shipped DCO): both the fine LSB and the band step grow as
f^2 / K, and the band bank must span 3x from the ss top code to the ff bottom code (the range rows
with sfreg's vreg rising from 0.412 V at ss to 0.495 V at ff). At 4 GHz the band step is 157 MHz at
tt and 337 MHz at ss. A 10 % overlap needs a fine range of at least 1.1 band steps: 173 MHz at tt,
371 MHz at ss. With the ss LSB at 1.5 MHz that is 247 codes; with the ss-to-tt LSB ratio of 2.17 the
tt LSB is then 0.69 MHz and 1.1 band steps take 250 codes. Seven bits (127 codes) can't give both;
an 8-bit fine DAC at 0.69 MHz a code at tt is the least that meets the LSB budget and the overlap
row together, and R9's 1.6 band steps would take 9 bits. That change reaches the dco's ports (f7),
the logic's fine word (7 bits today, with FREQ, the lock detector and the registers built on it) and
every bench that drives the fine pins; it is not made here.

Attempts 2 and 3 are not made yet; `fine_dac_budget` stays in `signoff/pending` with the shipped
DAC's figures.
