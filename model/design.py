"""klockring's design constants: the frequency plan and the control window, in one place.

The window is set by measurement (architecture, "Design point and budgets"): at every corner the
pump matches within 10 % over it and the V-to-I's tuning leg keeps 50 mV of overdrive at its bottom.
"""

FREF_HZ = 250e6                 # reference frequency
N_MIN, N_MAX = 12, 18           # divide ratios of the frequency plan
DIVIDER_RANGE = (8, 31)         # ratios the divider supports (four /2/3 cells with range extension)
BANDS = 8                       # band codes 0..7, b[2:0]
PUMP_CODES = 8                  # pump codes 0..7, c[2:0]: Icp = Iu * (8 + code)

VCTRL_BOTTOM = 0.34             # control window, volts, set by the vco bench: the V-to-I's tuning device keeps
VCTRL_TOP = 0.54                # 50 mV overdrive at the bottom at every corner (ff, -40 C is the worst)
PRESET_MARGIN = 0.020           # V1 = bottom + 20 mV, V2 = top - 20 mV
V1 = VCTRL_BOTTOM + PRESET_MARGIN
V2 = VCTRL_TOP - PRESET_MARGIN
VMID = (V1 + V2) / 2

# Gain calibration (architecture, "Design point and budgets"; design review R3). The logic counts fb
# over CAL_M reference cycles at V1 and at V2 in the chosen band; the difference already carries
# Kvco/N, so code = round(CAL_K / dcount) - 8 holds Icp * Kvco / N near its design value
# (Iu * (8 + code) * Kvco / N = 3.5 uA * 11.43 * 4.95 GHz/V / 18, i.e. Icp = 40 uA at 4.95 GHz/V, N = 18).
ICP_KVCO_OVER_N = 3.5e-6 * (40e-6 / 3.5e-6) * 4.95e9 / 18   # A * Hz / V, the plan's loop gain constant
IU_NOMINAL = 3.5e-6             # pump unit current, A
CAL_M = 256                     # reference cycles in each count
CAL_K = round(ICP_KVCO_OVER_N / IU_NOMINAL * CAL_M * (V2 - V1) / FREF_HZ)
