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

One bench for each block, the shortest that exercises it (from signoff/frontend.toml,
signoff/comparator.toml and signoff/cdac_array.toml); the whole-ADC benches (adc_*, cal_mismatch: 15
to 90 minutes a run) are not run here.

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
| drawn array | cdac_ratio | benches/crossings_array.toml | needed codes (DR8), coupling; needed_code_*_mismatch over samples |

Not run at the crossings: comp_kick, comp_noise, bank_weights and seq_cosim (the comparator's and
the banks' other benches, and the sequencer's d_cosim bench), and the whole-ADC benches. The loop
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
  ff_1p32V_125C_wcs over 30 samples, against the 3.7 mV that the trim's range (17.35 mV, comp_trim)
  covers at 4.5 sigma (design review DR1); 3.27 and 3.29 mV at the ss crossings. The sign-off row
  holds it at typical only (3.42 mV in the CI run of 2f71dca).
- samp_stress: front_end_rated is 1.6513 V at ss_1p32V_m40C against the kit's 1.65 V: the drain to
  source of the upper NMOS of track_ctl's nand2 (OFFB), whose inner stack node falls to -0.331 V while
  OFFB is at 1.320 V (48.41 ns, as tracking begins); the nand3 of ACT has its inner node at -0.316 V.
- samp_stress: sampler_stress misses at every crossing (1.056 to 1.095 x VDD), as at the sign-off
  corners (signoff/pending, sampler_stress): the bootstrap's xm9 gate to drain at ss, the top switch's
  gate to top plate at ff (the held top plate's kick, design review R4).

<!-- CROSSINGS BEGIN (tools/crossings.py) -->
Run: development run of make crossings on the files of commit 777d17b, 2026-12-25 (46 minutes, two simulations at once on the shared 8 cores; 36 signoff sim runs, with the mismatch samples named above).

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
| Comparator offset | comp_offset | ss_1p32V_m40C | comparator_offset_sigma | 3.27082 mV (sigma of 30 samples) | at most 3.7 | met |
| Comparator offset | comp_offset | ss_1p32V_m40C | comparator_offset_measured | 1 | at least 1 | met |
| Comparator offset | comp_offset | ff_1p08V_125C | comparator_offset_sigma | 3.921775 mV (sigma of 30 samples) | at most 3.7 | missed |
| Comparator offset | comp_offset | ff_1p08V_125C | comparator_offset_measured | 1 | at least 1 | met |
| Comparator offset | comp_offset | ss_1p08V_m40C_bcs | comparator_offset_sigma | 3.291342 mV (sigma of 30 samples) | at most 3.7 | met |
| Comparator offset | comp_offset | ss_1p08V_m40C_bcs | comparator_offset_measured | 1 | at least 1 | met |
| Comparator offset | comp_offset | ff_1p32V_125C_wcs | comparator_offset_sigma | 3.751755 mV (sigma of 30 samples) | at most 3.7 | missed |
| Comparator offset | comp_offset | ff_1p32V_125C_wcs | comparator_offset_measured | 1 | at least 1 | met |

### Offset trim (comp_trim)

The offset trim's step, range, linearity and settling on the top plates (comp_trim) at each crossing, with five mismatch samples at ss_1p32V_m40C (rows named _mismatch).

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Offset trim | comp_trim | ss_1p32V_m40C | trim_step | 0.285625 mV | at most 0.4 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_negative | 17.3803 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_positive | 17.3894 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_linear | 0.0505367 steps | at most 0.5 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_move | 0.874149 ns | at most 1.5 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_return | 0.774351 ns | at most 5 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_settled | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_step_mismatch | 0.299608 mV (sample 2; 5 values from 0.29744 to 0.29961) | at most 0.4 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_monotonic_mismatch | 1 (sample 1; 5 values from 1 to 1) | at least 1 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_negative_mismatch | 17.3476 mV (sample 4; 5 values from 17.348 to 17.413) | at least 12 | met |
| Offset trim | comp_trim | ss_1p32V_m40C | trim_range_positive_mismatch | 17.3782 mV (sample 4; 5 values from 17.378 to 17.43) | at least 12 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_step | 0.285625 mV | at most 0.4 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_range_negative | 17.3533 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_range_positive | 17.3442 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_linear | 0.0478979 steps | at most 0.5 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_move | 0.770901 ns | at most 1.5 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_return | 0.978482 ns | at most 5 | met |
| Offset trim | comp_trim | ff_1p08V_125C | trim_settled | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_step | 0.285625 mV | at most 0.4 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_range_negative | 17.3614 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_range_positive | 17.3726 mV | at least 12 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_linear | 0.0478807 steps | at most 0.5 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_move | 0.798209 ns | at most 1.5 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_return | 1.1226 ns | at most 5 | met |
| Offset trim | comp_trim | ss_1p08V_m40C_bcs | trim_settled | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_step | 0.285625 mV | at most 0.4 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_range_negative | 17.3726 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_range_positive | 17.3614 mV | at least 12 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_monotonic | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_measured | 1 | at least 1 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_linear | 0.0488945 steps | at most 0.5 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_move | 0.710773 ns | at most 1.5 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_return | 0.837092 ns | at most 5 | met |
| Offset trim | comp_trim | ff_1p32V_125C_wcs | trim_settled | 1 | at least 1 | met |

### Sampler and bootstrap (samp_stress)

Device stress, junction bias and step tracking of the samplers, bootstraps and top switches on the drawn array (samp_stress) at each crossing.

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_stress | 1.0557 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_forward_bias | 0.1913 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | front_end_rated | 1.6513 V | at most 1.65 | missed |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_step_tracking | 0.0001 mV | at most 0.49 | met |
| Sampler and bootstrap | samp_stress | ss_1p32V_m40C | sampler_measured | 1 | at least 1 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_stress | 1.0953 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_forward_bias | 0.164 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | front_end_rated | 1.2886 V | at most 1.65 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_step_tracking | 0.1495 mV | at most 0.49 | met |
| Sampler and bootstrap | samp_stress | ff_1p08V_125C | sampler_measured | 1 | at least 1 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_stress | 1.0705 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_forward_bias | 0.1973 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | front_end_rated | 1.3943 V | at most 1.65 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_step_tracking | 0.2063 mV | at most 0.49 | met |
| Sampler and bootstrap | samp_stress | ss_1p08V_m40C_bcs | sampler_measured | 1 | at least 1 | met |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | sampler_stress | 1.0815 x VDD | at most 1 | missed |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | sampler_forward_bias | 0.1699 V | at most 0.3 | met |
| Sampler and bootstrap | samp_stress | ff_1p32V_125C_wcs | front_end_rated | 1.5507 V | at most 1.65 | met |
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
| Track control | fe_margin | ss_1p32V_m40C | act_after_off | 1.3809 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p32V_m40C | act_after_samplers | 0.4415 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p32V_m40C | break_before_make | 1.331 ns | at least 0.3 | met |
| Track control | fe_margin | ss_1p32V_m40C | top_boosted_before_trk | 0.5711 ns | at least 0.1 | met |
| Track control | fe_margin | ss_1p32V_m40C | fe_margin_measured | 1 | at least 1 | met |
| Track control | fe_margin | ff_1p08V_125C | top_plates_open_first | 0.7691 ns | at least 0.1 | met |
| Track control | fe_margin | ff_1p08V_125C | off_after_top_gates | 0.5281 ns | at least 0.05 | met |
| Track control | fe_margin | ff_1p08V_125C | act_after_off | 1.7043 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p08V_125C | act_after_samplers | 0.7444 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p08V_125C | break_before_make | 1.2187 ns | at least 0.3 | met |
| Track control | fe_margin | ff_1p08V_125C | top_boosted_before_trk | 0.5899 ns | at least 0.1 | met |
| Track control | fe_margin | ff_1p08V_125C | fe_margin_measured | 1 | at least 1 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | top_plates_open_first | 1.881 ns | at least 0.1 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | off_after_top_gates | 1.3518 ns | at least 0.05 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | act_after_off | 2.1028 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | act_after_samplers | 0.6809 ns | at least 0.2 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | break_before_make | 2.9024 ns | at least 0.3 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | top_boosted_before_trk | 1.5974 ns | at least 0.1 | met |
| Track control | fe_margin | ss_1p08V_m40C_bcs | fe_margin_measured | 1 | at least 1 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | top_plates_open_first | 0.753 ns | at least 0.1 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | off_after_top_gates | 0.6055 ns | at least 0.05 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | act_after_off | 1.402 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | act_after_samplers | 0.6322 ns | at least 0.2 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | break_before_make | 0.8677 ns | at least 0.3 | met |
| Track control | fe_margin | ff_1p32V_125C_wcs | top_boosted_before_trk | 0.4001 ns | at least 0.1 | met |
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
| Banks | bank_track | ss_1p32V_m40C | bank_tracking | 1.194255e-05 mV | at most 1 | met |
| Banks | bank_track | ss_1p32V_m40C | bank_residue | 0.1865 mV | at most 10 | met |
| Banks | bank_track | ss_1p32V_m40C | bank_unselected_still | 0.001070267 mV | at most 10 | met |
| Banks | bank_track | ss_1p32V_m40C | bank_measured | 1 | at least 1 | met |
| Banks | bank_track | ff_1p08V_125C | bank_tracking | 0.08175711 mV | at most 1 | met |
| Banks | bank_track | ff_1p08V_125C | bank_residue | 0.2411 mV | at most 10 | met |
| Banks | bank_track | ff_1p08V_125C | bank_unselected_still | 0.02836639 mV | at most 10 | met |
| Banks | bank_track | ff_1p08V_125C | bank_measured | 1 | at least 1 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_tracking | 0.0873 mV | at most 1 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_residue | 0.6316 mV | at most 10 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_unselected_still | 0.01835134 mV | at most 10 | met |
| Banks | bank_track | ss_1p08V_m40C_bcs | bank_measured | 1 | at least 1 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_tracking | 0.07378688 mV | at most 1 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_residue | 0.2365 mV | at most 10 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_unselected_still | 0.01946421 mV | at most 10 | met |
| Banks | bank_track | ff_1p32V_125C_wcs | bank_measured | 1 | at least 1 | met |

### Drawn array (cdac_ratio)

The extracted array's needed bank codes and coupling (cdac_ratio) at each crossing, with 30 samples of the kit's MIM mismatch (rows named _mismatch).

| block | bench | crossing | row | figure | limit | result |
|---|---|---|---|---|---|---|
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_low | 3.954 code | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_high | 4.103 code | at most 6 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_low_mismatch | 2.896 code (sample 27; 30 values from 2.896 to 4.052) | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p32V_m40C | needed_code_high_mismatch | 5.555 code (sample 21; 30 values from 4.049 to 5.555) | at most 6 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_low | 3.942 code | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_high | 4.118 code | at most 6 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_low_mismatch | 2.934 code (sample 27; 30 values from 2.934 to 4.039) | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p08V_125C | needed_code_high_mismatch | 5.546 code (sample 21; 30 values from 4.039 to 5.546) | at most 6 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_low | 3.942 code | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_high | 4.116 code | at most 6 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_low_mismatch | 2.931 code (sample 27; 30 values from 2.931 to 4.039) | at least 1 | met |
| Drawn array | cdac_ratio | ss_1p08V_m40C_bcs | needed_code_high_mismatch | 5.547 code (sample 21; 30 values from 4.039 to 5.547) | at most 6 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_low | 3.954 code | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_high | 4.103 code | at most 6 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | dr8_coupling | 9.6 aF | at most 40 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | ratio_measured | 1 | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_low_mismatch | 2.895 code (sample 27; 30 values from 2.895 to 4.052) | at least 1 | met |
| Drawn array | cdac_ratio | ff_1p32V_125C_wcs | needed_code_high_mismatch | 5.556 code (sample 21; 30 values from 4.049 to 5.556) | at most 6 | met |
<!-- CROSSINGS END -->
