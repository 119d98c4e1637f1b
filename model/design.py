"""klockring's design constants: the frequency plan, the control window and the preset ladder."""

FREF_HZ = 250e6                 # reference frequency
N_MIN, N_MAX = 12, 18           # divide ratios of the frequency plan
DIVIDER_RANGE = (8, 31)         # ratios the divider supports (four /2/3 cells with range extension)
BANDS = 8                       # band codes 0..7, b[2:0]
PUMP_CODES = 8                  # pump codes 0..7, c[2:0]: Icp = Iu * (8 + code)
VDD_NOMINAL = 0.70

# Control window and preset ladder, as fractions of vdd. The filter's ladder is a resistor string
# from vdd, so its taps move with the supply: every bench, calibration and the model apply these
# fractions at the corner's own vdd (at 0.70 V: window 0.34 to 0.54 V, V1 0.36, Vmid 0.44, V2 0.52).
WINDOW_FRACTIONS = (0.34 / VDD_NOMINAL, 0.54 / VDD_NOMINAL)
LADDER_FRACTIONS = {"v1": 36 / 70, "vmid": 44 / 70, "v2": 52 / 70}

# Tap select of the filter's preset, s1 s0
PRESET_SELECT = {"vmid": (0, 0), "v1": (0, 1), "v2": (1, 0)}


def window(vdd):
    """Bottom and top of the control window at supply VDD, volts."""
    return WINDOW_FRACTIONS[0] * vdd, WINDOW_FRACTIONS[1] * vdd


def presets(vdd):
    """V1, Vmid and V2 at supply VDD, volts."""
    return tuple(LADDER_FRACTIONS[tap] * vdd for tap in ("v1", "vmid", "v2"))


def nearest_tap(volts, vdd):
    """The preset tap ('v1', 'vmid' or 'v2') nearest VOLTS at supply VDD."""
    return min(LADDER_FRACTIONS, key=lambda tap: abs(LADDER_FRACTIONS[tap] * vdd - volts))


# Values at the nominal supply, for code that states the plan at 0.70 V
VCTRL_BOTTOM, VCTRL_TOP = window(VDD_NOMINAL)
V1, VMID, V2 = presets(VDD_NOMINAL)

# Gain calibration. The logic counts fb over CAL_M reference cycles at V1 and at V2 in the chosen
# band; the difference already carries Kvco/N, so code = round(CAL_K / dcount) - 8 holds
# Icp * Kvco / N near its design value (Icp = 40 uA at 4.95 GHz/V, N = 18). CAL_K is fixed in the
# logic, so it is stated at the nominal V2 - V1; at another supply the ladder's span and the pump's
# vdd-referenced unit current move together and cancel to first order.
ICP_KVCO_OVER_N = 40e-6 * 4.95e9 / 18      # A * Hz / V
IU_NOMINAL = 3.5e-6                         # pump unit current at 0.70 V, A
CAL_M = 256                                 # reference cycles in each count
CAL_K = round(ICP_KVCO_OVER_N / IU_NOMINAL * CAL_M * (V2 - V1) / FREF_HZ)

# Lock detection (the logic, and the model's lock time). D is the running difference of fb and
# reference edges since the pump was enabled, never cleared while the pump runs. Lock is declared
# when D has stayed within LOCK_TOLERANCE of its value at the start of LOCK_WINDOWS windows of
# LOCK_WINDOW_CYCLES reference cycles; loss of lock when D moves by more than LOL_THRESHOLD from its
# value at lock. 4 x 64 cycles: a loop 1 % off frequency slips 2.56 edges there, so it never locks.
LOCK_WINDOW_CYCLES = 64
LOCK_WINDOWS = 4
LOCK_TOLERANCE = 1
LOL_THRESHOLD = 2
BAND_SEARCH_M = CAL_M           # reference cycles of each band-search count, at Vmid
N_RESET = 18                    # divide ratio after reset

# The sequencer loads PRESET_SETTLE_CYCLES on the edge that ends calibration (pump code and tap
# set), counts it down in PRESET and releases the preset and the PFD's reset on the edge after it
# reaches zero, so the pump starts PRESET_WAIT_CYCLES reference cycles after calibration ends. Lock
# time counts from the end of calibration: 289 cycles (1.156 us) at the least.
PRESET_SETTLE_CYCLES = 32
PRESET_WAIT_CYCLES = PRESET_SETTLE_CYCLES + 1

# Centring of vctrl in lock. The window comparator's thresholds are fractions of vdd (0.42 and 0.46 V
# at 0.70 V); the logic steps the 7-bit trim of the fixed legs' reference once a period while vctrl
# lies outside them, and waits for the V-to-I's reference filter after every reset and after a restart
# that finds the trim moved.
CENTRE_FRACTIONS = (42 / 70, 46 / 70)
TRIM_BITS = 7
TRIM_PRESET = 64
TRIM_PERIOD_CYCLES = 16384
TRIM_SETTLE_CYCLES = 40960

# The V-to-I's reference filter (Rf 2 Mohm and Cf 10 pF, scaled by the corner's passive spread) sits
# between the trim and the fixed legs' gate, so the band current follows a trim change with this time
# constant. A 30-code step of the trim in a transient of the V-to-I and trim alone settles with
# 20.0 us at tt, 25.2 us at ss and 15.4 us at ff (one-off run at commit e4bc490, schematic).
TRIM_FILTER_S = 2e6 * 10e-12


def centre_thresholds(vdd):
    """The window comparator's lower and upper thresholds at supply VDD, volts."""
    return CENTRE_FRACTIONS[0] * vdd, CENTRE_FRACTIONS[1] * vdd


def trim_filter_s(rscale=1.0, cscale=1.0):
    """The reference filter's time constant at a corner's passive spread, seconds."""
    if not (rscale > 0 and cscale > 0):
        raise ValueError(f"passive scales {rscale}, {cscale} must be positive")
    return TRIM_FILTER_S * rscale * cscale
