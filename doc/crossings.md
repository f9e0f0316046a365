# Leotrim — block benches at the crossing corners

The specification's ranges are -40 to 125 C and 1.08 to 1.32 V. The three sign-off corners pair slow
transistors with 1.08 V and -40 C and fast ones with 1.32 V and 125 C, and the kit's resistor, MIM and
HBT corners with the transistors' (wcs with ss, bcs with ff). This document gives each block's shortest
bench at the corners that the ranges allow and the sign-off corners leave out. It is run by
`make crossings`, outside CI and outside `make test`.

## Crossing corners

| crossing | transistors | VDD | temperature | res, cap, hbt | what it crosses |
|---|---|---|---|---|---|
| ss_1p32V_m40C | ss | 1.32 V | -40 C | wcs | slow and cold at the high supply: largest gate drive on slow devices, stress |
| ff_1p08V_125C | ff | 1.08 V | 125 C | bcs | fast and hot at the low supply: leakage with the least headroom |
| ss_1p08V_m40C_bcs | ss | 1.08 V | -40 C | bcs | slow transistors with the MIMs 10 % below nominal and low resistance |
| ff_1p32V_125C_wcs | ff | 1.32 V | 125 C | wcs | fast transistors with the MIMs 10 % above nominal and high resistance |

VREF (1.0 V) and VCM (0.5 V) come from the bench at every corner, as at sign-off. Mismatch is sampled
from the kit's mismatch models (fixed seeds 1 to N) at the crossings where a bench's figure rests on
matching: the comparator's offset (30 samples at every crossing), the offset trim's units (5 samples at
ss_1p32V_m40C, chosen from a first development run of two offset samples; the 30-sample runs then
found the comparator's offset largest at ff_1p08V_125C, but the trim's step and range rest on its
MIM ratios, not on the transistor corner) and the drawn array's needed bank codes (30 samples of the
MIM mismatch at every crossing). The other
benches judge large-signal settling, stress, leakage and timing with margins for threshold mismatch
built into their rows (fe_margin), and are run without mismatch.

## Benches

Each block's benches (from signoff/frontend.toml, signoff/comparator.toml, signoff/leotrim.toml and
signoff/cdac_array.toml); the whole-ADC benches (adc_*, cal_mismatch: 15 to 90 minutes a run) are not
run here.

| block | bench | configuration | rows judged |
|---|---|---|---|
| comparator | comp_delay | benches/crossings.toml | comparator_half_lsb_delay and the decision rows (R3) |
| comparator offset | comp_offset | benches/crossings.toml | comparator_offset_sigma, comparator_offset_measured |
| offset trim | comp_trim | benches/crossings.toml | trim rows; trim_*_mismatch over samples |
| sampler and bootstrap | samp_stress | benches/crossings.toml | sampler_stress, sampler_forward_bias, front_end_rated, sampler_step_tracking |
| top switch | top_leak | benches/crossings.toml | top_plate_leakage |
| track control | fe_margin | benches/crossings.toml | the sampling-order rows (R5, P3) |
| CDAC driver | drv_settle | benches/crossings.toml | drv_* rows (DR6) |
| banks | bank_track | benches/crossings.toml | bank_tracking, bank_residue, bank_unselected_still |
| comparator kickback | comp_kick | benches/crossings.toml | kickback rows (R10) |
| comparator noise | comp_noise | benches/crossings.toml | comparator_noise, the frozen core (DR10) |
| bank weights | bank_weights | benches/crossings.toml | bank_weights, bank_weights_measured |
| sequencer in the kit's cells | seq_cosim | benches/crossings.toml | the sequencer's d_cosim rows |
| drawn array | cdac_ratio | benches/crossings_array.toml | needed codes (DR8), coupling; needed_code_*_mismatch over samples |

Not run at the crossings: the whole-ADC benches (adc_convert, adc_fast, adc_step, adc_decide,
adc_mode, cal_mismatch) and trim_loop (the trim in the loop's timing, whose intervals are read from the
whole ADC at the three sign-off corners only). comp_kick, comp_noise, bank_weights and seq_cosim were
run in a second pass on the same files, after the first. The loop
timer has no block bench of its own (it runs only inside the whole-ADC benches), so it has
no crossing figure here. The two configurations include the sign-off configurations unchanged and
add the crossing corners (benches/crossings.corners.toml) and the mismatch rows, with the sign-off
rows' own limits; signoff/ never includes them.

## Results

Each table lists, for one block, every row that its bench printed at each crossing: the figure
(worst over the samples where samples were drawn), the row's limit and met or missed. The tables are
written by tools/crossings.py from the runs' printed rows.

### Misses

Every miss is in signoff/pending (keys crossing_*) and in the design notes (section Crossing corners);
nothing was mended for these runs.

- comp_offset: the offset sigma at zero trim is 3.92 mV at ff_1p08V_125C and 3.75 mV at
  ff_1p32V_125C_wcs over 30 samples, against 3.5 mV: the drawn trim's range (15.89 to 16.43 mV at the
  crossings, comp_trim) covers 4.05 and 4.37 sigma there, not 4.5 (design review DR1); 3.27 and 3.29 mV
  at the ss crossings. The row was tightened from 3.7 to 3.5 mV when the trim was drawn (its range fell
  from 16.8 to 15.89 mV); comp_offset was run again at the four crossings with the new limit. The
  sign-off row holds it at typical only (3.42 mV in the CI run of 875eafe).
- comp_trim: trim_move is 1.609 ns at ss_1p32V_m40C (codes 95 and 33; up to 1.626 ns over its five
  mismatch samples) against 1.5 ns; 1.19 to 1.41 ns at the other crossings.
- samp_stress: front_end_rated is 1.6513 V at ss_1p32V_m40C against the kit's 1.65 V: the drain to
  source of the upper NMOS of track_ctl's nand2 (OFFB), whose inner stack node falls to -0.331 V while
  OFFB is at 1.320 V (48.41 ns, as tracking begins); the nand3 of ACT has its inner node at -0.316 V.
- samp_stress: sampler_stress misses at every crossing (1.056 to 1.090 x VDD), as at the sign-off
  corners (signoff/pending, sampler_stress): the bootstrap's xm9 gate to drain at ss, the top switch's
  gate to top plate at ff (the held top plate's kick, design review R4).
- cdac_ratio: needed_code_high_mismatch is 6.27 (sample 1, the p half's MSB) against 6 at every
  crossing, two of the 30 samples above 6. cdac_ratio takes every lower bank at its unrounded need,
  which the calibration never sets (its banks keep whole codes), so its needed codes overstate the
  spread over mismatch. The draws changed when the trim's units were added to the array (the largest
  was 5.555 before).

<!-- CROSSINGS BEGIN (tools/crossings.py) -->
Run: make crossings (tools/crossings.py --jobs 5), development run on the files of commit 26ef17d (the offset trim drawn in the array), 2026-12-25; comp_offset run again at the four crossings after its row was tightened to 3.5 mV; comp_kick, comp_noise, bank_weights and seq_cosim in a second pass on the same files.

### Comparator (comp_delay)

The comparator's decision time for 0.5 LSB and its decisions from 0.1 mV to 1 V (comp_delay) at each crossing, against the rows of signoff/comparator.toml.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Comparator | comp_delay | ss_1p32V_m40C | comparator_half_lsb_delay | 1.45786 ns | at most 2 | met |
| Comparator | comp_delay | ss_1p32V_m40C | comparator_delay_measured | 1 | at least 1 | met |
| Comparator | comp_delay | ss_1p32V_m40C | comparator_decisions | 1 | at least 1 | met |
| Comparator | comp_delay | ss_1p32V_m40C | comparator_loser_quiet | 0.0077359 x VDD | at most 0.2 | met |
| Comparator | comp_delay | ss_1p32V_m40C | comparator_valid_held | 0.994653 x VDD | at least 0.8 | met |
| Comparator | comp_delay | ss_1p32V_m40C | comparator_valid_once | 0 | at most 0 | met |
| Comparator | comp_delay | ff_1p08V_125C | comparator_half_lsb_delay | 0.695385 ns | at most 2 | met |
| Comparator | comp_delay | ff_1p08V_125C | comparator_delay_measured | 1 | at least 1 | met |
| Comparator | comp_delay | ff_1p08V_125C | comparator_decisions | 1 | at least 1 | met |
| Comparator | comp_delay | ff_1p08V_125C | comparator_loser_quiet | 0.104093 x VDD | at most 0.2 | met |
| Comparator | comp_delay | ff_1p08V_125C | comparator_valid_held | 0.993451 x VDD | at least 0.8 | met |
| Comparator | comp_delay | ff_1p08V_125C | comparator_valid_once | 0 | at most 0 | met |
| Comparator | comp_delay | ss_1p08V_m40C_bcs | comparator_half_lsb_delay | 1.65048 ns | at most 2 | met |
| Comparator | comp_delay | ss_1p08V_m40C_bcs | comparator_delay_measured | 1 | at least 1 | met |
| Comparator | comp_delay | ss_1p08V_m40C_bcs | comparator_decisions | 1 | at least 1 | met |
| Comparator | comp_delay | ss_1p08V_m40C_bcs | comparator_loser_quiet | 0.0140151 x VDD | at most 0.2 | met |
| Comparator | comp_delay | ss_1p08V_m40C_bcs | comparator_valid_held | 0.961172 x VDD | at least 0.8 | met |
| Comparator | comp_delay | ss_1p08V_m40C_bcs | comparator_valid_once | 0 | at most 0 | met |
| Comparator | comp_delay | ff_1p32V_125C_wcs | comparator_half_lsb_delay | 0.622076 ns | at most 2 | met |
| Comparator | comp_delay | ff_1p32V_125C_wcs | comparator_delay_measured | 1 | at least 1 | met |
| Comparator | comp_delay | ff_1p32V_125C_wcs | comparator_decisions | 1 | at least 1 | met |
| Comparator | comp_delay | ff_1p32V_125C_wcs | comparator_loser_quiet | 0.0585523 x VDD | at most 0.2 | met |
| Comparator | comp_delay | ff_1p32V_125C_wcs | comparator_valid_held | 0.998166 x VDD | at least 0.8 | met |
| Comparator | comp_delay | ff_1p32V_125C_wcs | comparator_valid_once | 0 | at most 0 | met |

### Comparator offset (comp_offset)

The comparator's offset at zero trim over 30 fixed-seed mismatch samples at each crossing (comp_offset), against the sigma that the trim's range must cover.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Comparator offset | comp_offset | ss_1p32V_m40C | comparator_offset_sigma | 3.27082 mV (sigma of 30 samples) | at most 3.5 | met |
| Comparator offset | comp_offset | ss_1p32V_m40C | comparator_offset_measured | 1 | at least 1 | met |
| Comparator offset | comp_offset | ff_1p08V_125C | comparator_offset_sigma | 3.921775 mV (sigma of 30 samples) | at most 3.5 | missed |
| Comparator offset | comp_offset | ff_1p08V_125C | comparator_offset_measured | 1 | at least 1 | met |
| Comparator offset | comp_offset | ss_1p08V_m40C_bcs | comparator_offset_sigma | 3.291342 mV (sigma of 30 samples) | at most 3.5 | met |
| Comparator offset | comp_offset | ss_1p08V_m40C_bcs | comparator_offset_measured | 1 | at least 1 | met |
| Comparator offset | comp_offset | ff_1p32V_125C_wcs | comparator_offset_sigma | 3.751755 mV (sigma of 30 samples) | at most 3.5 | missed |
| Comparator offset | comp_offset | ff_1p32V_125C_wcs | comparator_offset_measured | 1 | at least 1 | met |

### Offset trim (comp_trim)

The offset trim's step, range, linearity and settling on the top plates (comp_trim) at each crossing, with five mismatch samples at ss_1p32V_m40C (rows named _mismatch).

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Offset trim | comp_trim | ss_1p32V_m40C | trim_step | 0.292135 mV | at most 0.4 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_negative | 16.4203 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_positive | 16.4335 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_linear | 0.138742 steps | at most 0.5 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_move | 1.6094 ns | at most 1.5 | missed |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_return | 1.36792 ns | at most 5 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_settled | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_step_mismatch | 0.302552 mV (sample 3; 5 values from 0.28407 to 0.30255) | at most 0.4 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_monotonic_mismatch | 1 (sample 1; 5 values from 1 to 1) | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_negative_mismatch | 16.4059 mV (sample 4; 5 values from 16.406 to 16.474) | at least 12 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_positive_mismatch | 16.3388 mV (sample 2; 5 values from 16.339 to 16.476) | at least 12 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_step | 0.276892 mV | at most 0.4 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_range_negative | 15.9045 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_range_positive | 15.8907 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_linear | 0.163358 steps | at most 0.5 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_move | 1.41318 ns | at most 1.5 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_return | 1.87484 ns | at most 5 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_settled | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_step | 0.291233 mV | at most 0.4 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_range_negative | 15.9166 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_range_positive | 15.9303 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_linear | 0.163011 steps | at most 0.5 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_move | 1.22208 ns | at most 1.5 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_return | 2.16752 ns | at most 5 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_settled | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_step | 0.283793 mV | at most 0.4 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_range_negative | 16.4161 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_range_positive | 16.4028 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_linear | 0.15627 steps | at most 0.5 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_move | 1.19372 ns | at most 1.5 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_return | 1.48485 ns | at most 5 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_settled | 1 | at least 1 | met |

### Sampler and bootstrap (samp_stress)

Device stress, junction bias and step tracking of the samplers, bootstraps and top switches on the drawn array (samp_stress) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_stress | 1.0558 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_forward_bias | 0.1916 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | front_end_rated | 1.6513 V | at most 1.65 | missed |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_step_tracking | 0.0001 mV | at most 0.49 | met |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_measured | 1 | at least 1 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_stress | 1.0899 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_forward_bias | 0.1641 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | front_end_rated | 1.2878 V | at most 1.65 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_step_tracking | 0.1495 mV | at most 0.49 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_measured | 1 | at least 1 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_stress | 1.0706 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_forward_bias | 0.1975 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | front_end_rated | 1.3943 V | at most 1.65 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_step_tracking | 0.2327 mV | at most 0.49 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_measured | 1 | at least 1 | met |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | sampler_stress | 1.077 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | sampler_forward_bias | 0.1704 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | front_end_rated | 1.55 V | at most 1.65 | met |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | sampler_step_tracking | 0.1254 mV | at most 0.49 | met |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | sampler_measured | 1 | at least 1 | met |

### Top switch (top_leak)

Leakage off a top plate through the top switch held off (top_leak) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Top switch | top_leak | ss_1p32V_m40C | top_plate_leakage | 0.000257836 nA | at most 18 | met |
| Top switch | top_leak | ss_1p32V_m40C | top_leak_measured | 1 | at least 1 | met |
| Top switch | top_leak | ff_1p08V_125C | top_plate_leakage | 15.28827 nA | at most 18 | met |
| Top switch | top_leak | ff_1p08V_125C | top_leak_measured | 1 | at least 1 | met |
| Top switch | top_leak | ss_1p08V_m40C_bcs | top_plate_leakage | 0.000257836 nA | at most 18 | met |
| Top switch | top_leak | ss_1p08V_m40C_bcs | top_leak_measured | 1 | at least 1 | met |
| Top switch | top_leak | ff_1p32V_125C_wcs | top_plate_leakage | 15.28656 nA | at most 18 | met |
| Top switch | top_leak | ff_1p32V_125C_wcs | top_leak_measured | 1 | at least 1 | met |

### Track control (fe_margin)

The sampling order from track_ctl through the top switches and samplers to the bottom plates (fe_margin) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Track control | fe_margin | ss_1p32V_m40C | top_plates_open_first | 1.103 ns | at least 0.1 | met |
| Track control | fe_margin | ss_1p32V_m40C | off_after_top_gates | 0.7866 ns | at least 0.05 | met |
| Track control | fe_margin | ss_1p32V_m40C | act_after_off | 1.3806 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p32V_m40C | act_after_samplers | 0.4413 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p32V_m40C | break_before_make | 1.3308 ns | at least 0.3 | met |
| Track control | fe_margin | ss_1p32V_m40C | top_boosted_before_trk | 0.5701 ns | at least 0.1 | met |
| Track control | fe_margin | ss_1p32V_m40C | fe_margin_measured | 1 | at least 1 | met |
| Track control | fe_margin | ff_1p08V_125C | top_plates_open_first | 0.7691 ns | at least 0.1 | met |
| Track control | fe_margin | ff_1p08V_125C | off_after_top_gates | 0.5281 ns | at least 0.05 | met |
| Track control | fe_margin | ff_1p08V_125C | act_after_off | 1.7042 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p08V_125C | act_after_samplers | 0.7446 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p08V_125C | break_before_make | 1.2191 ns | at least 0.3 | met |
| Track control | fe_margin | ff_1p08V_125C | top_boosted_before_trk | 0.5896 ns | at least 0.1 | met |
| Track control | fe_margin | ff_1p08V_125C | fe_margin_measured | 1 | at least 1 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | top_plates_open_first | 1.8821 ns | at least 0.1 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | off_after_top_gates | 1.352 ns | at least 0.05 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | act_after_off | 2.1032 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | act_after_samplers | 0.6816 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | break_before_make | 2.9003 ns | at least 0.3 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | top_boosted_before_trk | 1.5934 ns | at least 0.1 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | fe_margin_measured | 1 | at least 1 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | top_plates_open_first | 0.753 ns | at least 0.1 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | off_after_top_gates | 0.6055 ns | at least 0.05 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | act_after_off | 1.402 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | act_after_samplers | 0.6322 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | break_before_make | 0.8676 ns | at least 0.3 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | top_boosted_before_trk | 0.4 ns | at least 0.1 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | fe_margin_measured | 1 | at least 1 | met |

### CDAC driver (drv_settle)

The MSB plate's settling through its driver to VCM, VREF and GND (drv_settle) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| CDAC driver | drv_settle | ss_1p32V_m40C | drv_vcm_from_gnd | 0.22904 ns | at most 4 | met |
| CDAC driver | drv_settle | ss_1p32V_m40C | drv_vcm_from_vref | 0.31858 ns | at most 4 | met |
| CDAC driver | drv_settle | ss_1p32V_m40C | drv_vref_settle | 0.91267 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ss_1p32V_m40C | drv_gnd_settle | 1.20731 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ss_1p32V_m40C | drv_measured | 1 | at least 1 | met |
| CDAC driver | drv_settle | ff_1p08V_125C | drv_vcm_from_gnd | 0.28185 ns | at most 4 | met |
| CDAC driver | drv_settle | ff_1p08V_125C | drv_vcm_from_vref | 0.35756 ns | at most 4 | met |
| CDAC driver | drv_settle | ff_1p08V_125C | drv_vref_settle | 0.57401 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ff_1p08V_125C | drv_gnd_settle | 0.94199 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ff_1p08V_125C | drv_measured | 1 | at least 1 | met |
| CDAC driver | drv_settle | ss_1p08V_m40C_bcs | drv_vcm_from_gnd | 1.10607 ns | at most 4 | met |
| CDAC driver | drv_settle | ss_1p08V_m40C_bcs | drv_vcm_from_vref | 2.13594 ns | at most 4 | met |
| CDAC driver | drv_settle | ss_1p08V_m40C_bcs | drv_vref_settle | 0.79773 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ss_1p08V_m40C_bcs | drv_gnd_settle | 1.07081 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ss_1p08V_m40C_bcs | drv_measured | 1 | at least 1 | met |
| CDAC driver | drv_settle | ff_1p32V_125C_wcs | drv_vcm_from_gnd | 0.17827 ns | at most 4 | met |
| CDAC driver | drv_settle | ff_1p32V_125C_wcs | drv_vcm_from_vref | 0.22097 ns | at most 4 | met |
| CDAC driver | drv_settle | ff_1p32V_125C_wcs | drv_vref_settle | 0.65546 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ff_1p32V_125C_wcs | drv_gnd_settle | 1.07747 ns | at most 2.3 | met |
| CDAC driver | drv_settle | ff_1p32V_125C_wcs | drv_measured | 1 | at least 1 | met |

### Banks (bank_track)

The five bank pairs on the drawn array: tracking, settling and unselected plates (bank_track) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Banks | bank_track | ss_1p32V_m40C | bank_tracking | 1.194372e-05 mV | at most 1 | met |
| Banks | bank_track | ss_1p32V_m40C | bank_residue | 0.2419 mV | at most 10 | met |
| Banks | bank_track | ss_1p32V_m40C | bank_unselected_still | 0.001156184 mV | at most 10 | met |
| Banks | bank_track | ss_1p32V_m40C | bank_measured | 1 | at least 1 | met |
| Banks | bank_track | ff_1p08V_125C | bank_tracking | 0.08175711 mV | at most 1 | met |
| Banks | bank_track | ff_1p08V_125C | bank_residue | 0.2413 mV | at most 10 | met |
| Banks | bank_track | ff_1p08V_125C | bank_unselected_still | 0.02836698 mV | at most 10 | met |
| Banks | bank_track | ff_1p08V_125C | bank_measured | 1 | at least 1 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_tracking | 0.1134 mV | at most 1 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_residue | 0.8364 mV | at most 10 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_unselected_still | 0.02117626 mV | at most 10 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_measured | 1 | at least 1 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_tracking | 0.07378688 mV | at most 1 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_residue | 0.2378 mV | at most 10 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_unselected_still | 0.01947384 mV | at most 10 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_measured | 1 | at least 1 | met |

### Comparator kickback (comp_kick)

The comparator's kickback onto the top plates through the drivers' impedances (comp_kick) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Comparator kickback | comp_kick | ss_1p32V_m40C | kickback_window | 0.0561866 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ss_1p32V_m40C | kickback_takeover | 0.0513274 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ss_1p32V_m40C | kick_measured | 1 | at least 1 | met |
| Comparator kickback | comp_kick | ff_1p08V_125C | kickback_window | 0.0427968 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ff_1p08V_125C | kickback_takeover | 0.0428336 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ff_1p08V_125C | kick_measured | 1 | at least 1 | met |
| Comparator kickback | comp_kick | ss_1p08V_m40C_bcs | kickback_window | 0.0607543 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ss_1p08V_m40C_bcs | kickback_takeover | 0.0573699 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ss_1p08V_m40C_bcs | kick_measured | 1 | at least 1 | met |
| Comparator kickback | comp_kick | ff_1p32V_125C_wcs | kickback_window | 0.04776 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ff_1p32V_125C_wcs | kickback_takeover | 0.0212142 mV | at most 0.15 | met |
| Comparator kickback | comp_kick | ff_1p32V_125C_wcs | kick_measured | 1 | at least 1 | met |

### Comparator noise (comp_noise)

The comparator's input-referred noise and its frozen core (comp_noise) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Comparator noise | comp_noise | ss_1p32V_m40C | comparator_noise | 0.247966 mV (temp=125) | at most 0.5 | met |
| Comparator noise | comp_noise | ss_1p32V_m40C | comparator_noise_point | 1 (temp=125) | at least 1 | met |
| Comparator noise | comp_noise | ss_1p32V_m40C | comparator_noise_target | 0.247966 mV (temp=125) | at most 0.35 | met |
| Comparator noise | comp_noise | ff_1p08V_125C | comparator_noise | 0.292839 mV (temp=125) | at most 0.5 | met |
| Comparator noise | comp_noise | ff_1p08V_125C | comparator_noise_point | 1 (temp=125) | at least 1 | met |
| Comparator noise | comp_noise | ff_1p08V_125C | comparator_noise_target | 0.292839 mV (temp=125) | at most 0.35 | met |
| Comparator noise | comp_noise | ss_1p08V_m40C_bcs | comparator_noise | 0.258044 mV (temp=125) | at most 0.5 | met |
| Comparator noise | comp_noise | ss_1p08V_m40C_bcs | comparator_noise_point | 1 (temp=125) | at least 1 | met |
| Comparator noise | comp_noise | ss_1p08V_m40C_bcs | comparator_noise_target | 0.258044 mV (temp=125) | at most 0.35 | met |
| Comparator noise | comp_noise | ff_1p32V_125C_wcs | comparator_noise | 0.278657 mV (temp=125) | at most 0.5 | met |
| Comparator noise | comp_noise | ff_1p32V_125C_wcs | comparator_noise_point | 1 (temp=125) | at least 1 | met |
| Comparator noise | comp_noise | ff_1p32V_125C_wcs | comparator_noise_target | 0.278657 mV (temp=125) | at most 0.35 | met |

### Bank weights (bank_weights)

Each bank select bit's weight on the top plates, on the drawn array (bank_weights) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Bank weights | bank_weights | ss_1p32V_m40C | bank_weights | 0.0424437 units | at most 0.25 | met |
| Bank weights | bank_weights | ss_1p32V_m40C | bank_weights_measured | 1 | at least 1 | met |
| Bank weights | bank_weights | ff_1p08V_125C | bank_weights | 0.0533159 units | at most 0.25 | met |
| Bank weights | bank_weights | ff_1p08V_125C | bank_weights_measured | 1 | at least 1 | met |
| Bank weights | bank_weights | ss_1p08V_m40C_bcs | bank_weights | 0.0532563 units | at most 0.25 | met |
| Bank weights | bank_weights | ss_1p08V_m40C_bcs | bank_weights_measured | 1 | at least 1 | met |
| Bank weights | bank_weights | ff_1p32V_125C_wcs | bank_weights | 0.0424939 units | at most 0.25 | met |
| Bank weights | bank_weights | ff_1p32V_125C_wcs | bank_weights_measured | 1 | at least 1 | met |

### Sequencer in the kit's cells (seq_cosim)

The calibration sequencer through d_cosim with its bridges and sg13g2 buffers (seq_cosim) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Sequencer in the kit's cells | seq_cosim | ss_1p32V_m40C | sequencer_cosim_codes | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p32V_m40C | sequencer_cosim_steps | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p32V_m40C | sequencer_cosim_reset | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p32V_m40C | sequencer_cosim_skip | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p32V_m40C | sequencer_cosim_measured | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p08V_125C | sequencer_cosim_codes | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p08V_125C | sequencer_cosim_steps | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p08V_125C | sequencer_cosim_reset | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p08V_125C | sequencer_cosim_skip | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p08V_125C | sequencer_cosim_measured | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p08V_m40C_bcs | sequencer_cosim_codes | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p08V_m40C_bcs | sequencer_cosim_steps | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p08V_m40C_bcs | sequencer_cosim_reset | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p08V_m40C_bcs | sequencer_cosim_skip | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ss_1p08V_m40C_bcs | sequencer_cosim_measured | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p32V_125C_wcs | sequencer_cosim_codes | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p32V_125C_wcs | sequencer_cosim_steps | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p32V_125C_wcs | sequencer_cosim_reset | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p32V_125C_wcs | sequencer_cosim_skip | 1 | at least 1 | met |
| Sequencer in the kit's cells | seq_cosim | ff_1p32V_125C_wcs | sequencer_cosim_measured | 1 | at least 1 | met |

### Drawn array (cdac_ratio)

The extracted array's needed bank codes and coupling (cdac_ratio) at each crossing, with 30 samples of the kit's MIM mismatch (rows named _mismatch).

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_low | 3.954 code | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_high | 4.103 code | at most 6 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | trim_direct_coupling | 3.8 aF | at most 100 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_low_mismatch | 2.32 code (sample 4; 30 values from 2.32 to 3.981) | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_high_mismatch | 6.271 code (sample 1; 30 values from 3.93 to 6.271, 2 outside) | at most 6 | missed |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_low | 3.942 code | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_high | 4.118 code | at most 6 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | trim_direct_coupling | 3.8 aF | at most 100 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_low_mismatch | 2.367 code (sample 4; 30 values from 2.367 to 3.971) | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_high_mismatch | 6.253 code (sample 1; 30 values from 3.933 to 6.253, 2 outside) | at most 6 | missed |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_low | 3.942 code | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_high | 4.116 code | at most 6 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | trim_direct_coupling | 3.8 aF | at most 100 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_low_mismatch | 2.37 code (sample 4; 30 values from 2.37 to 3.972) | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_high_mismatch | 6.252 code (sample 1; 30 values from 3.933 to 6.252, 2 outside) | at most 6 | missed |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_low | 3.954 code | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_high | 4.103 code | at most 6 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | trim_direct_coupling | 3.8 aF | at most 100 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_low_mismatch | 2.32 code (sample 4; 30 values from 2.32 to 3.981) | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_high_mismatch | 6.271 code (sample 1; 30 values from 3.93 to 6.271, 2 outside) | at most 6 | missed |
<!-- CROSSINGS END -->
