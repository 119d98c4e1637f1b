"""The logic bench's cases, by name, in the order the bench runs them."""

from model import design

CORNERS = ("tt", "ss", "ff")
RATIOS = range(design.N_MIN, design.N_MAX + 1)

CASES = (
    ["reset_power_up"]
    + [f"lock_{corner}_n{n}" for corner in CORNERS for n in RATIOS]
    + [f"gain_spread_{corner}" for corner in CORNERS]
    + ["out_of_band", "cal_fail_low_gain", "cal_fail_high_gain",
       "slip_1pct", "slip_3pct", "lol_1pct", "lol_3pct",
       "drift_relock", "rail_recovery", "register_bad_writes", "n_write_during_lock", "reset_during_lock",
       "status_after_n_write", "n_write_search_window", "n_write_span_window", "n_write_calibrate",
       "n_write_preset", "n_write_no_band", "reset_during_calibration", "dead_band", "release_after_edge",
       "centring_follows_drift", "centring_restart_waits", "centring_range_end",
       "reset_trim_moved"]
)

OUTPUTS = ("reg_rdata", "ndiv", "band", "icp", "cp_en", "pre_en", "pre_sel", "lock", "lol",
           "band_fail", "cal_fail", "trim")

# Cases whose result also gives a figure of their own
OUT_OF_BAND = ("out_of_band",)
CAL_FAIL = ("cal_fail_low_gain", "cal_fail_high_gain")
RESET = ("reset_power_up", "reset_during_lock", "reset_during_calibration")
