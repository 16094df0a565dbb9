# Noise, offset, gain and headroom budgets of the opamp_in first stage

# design point
DESIGN_CURRENT = 20e-6
TEMPERATURE = 125.0
BAND = (0.1, 1e3)
OPERATING_VDS = 0.5

# input pair of A1 and A2, pfet_01v8_lvt in an n-well tied to VDD
INPUT_DEVICE = "pfet_01v8_lvt"
INPUT_BULK = "VDD"
INPUT_NOISE = 3.5e-6
INPUT_OFFSET = 0.29e-3

# first-stage mirror loads of A1 and A2, nfet_01v8_lvt over a res_high_po source resistor, bulk at VSS
LOAD_DEVICE = "nfet_01v8_lvt"
LOAD_BULK = "VSS"
LOAD_NOISE = 1.5e-6
LOAD_OFFSET = 0.15e-3
RESISTOR = "res_high_po"

# four devices of each kind share one noise budget, two sit in each amplifier
NOISE_DEVICES = 4
AMPLIFIER_OFFSET = 0.33e-3

# pair threshold mismatch in V um that the budgets were split with
PAIR_MISMATCH = {INPUT_DEVICE: 15.4e-3, LOAD_DEVICE: 7.7e-3}
MISMATCH_TOLERANCE = 0.01

# geometry range; the kit's widest model bin ends at 1010 um, so one instance stays at or below 1000 um
LENGTH_RANGE = (2.0, 20.0)
MAX_WIDTH = 1000.0
WIDTH_STEP = 5.0

# supply and common mode of the noise runs at tt, which set the input pair's well-to-gate voltage
SUPPLY_TYPICAL = 1.8
VCM_TYPICAL = 0.6

# headroom window at the crossings
LOAD_VGS_CAP = 0.60
SUPPLY_LOW = 1.7
SUPPLY_HIGH = 1.9
VCM_HIGH = 0.65
VCM_LOW = 0.40
SATURATION_MARGIN = 0.15

# The bias cell makes a near-PTAT current, so the first stage runs at these multiples of its tt 27 C current
# at the crossings (bias_dc bench, i_out_ua of 3.45 and 7.51 uA against 4.94 uA, schematic).
CORNER_CURRENT = {"ss": 0.70, "ff": 1.52}
RESISTOR_CORNER = {"ss": "high", "ff": "low"}

# A1's loads also carry half the trim pair's tail, a tenth of the input pair's current
TRIM_SHARE = 0.10

# The first-stage output sits at the second stage's Vgs, 0.44 V at ff, 125 C (M6 at 48 uA, whole circuit on the
# schematic). The source resistor, the load and its cascode must fit below it.
FIRST_STAGE_OUTPUT_FF = 0.44
CASCODE_VDS = 0.15

# The cascode bias holds each load's drain this far above its source, so the loads are simulated there. Both
# ends are drops of the bias current on res_high_po, so the gap follows the current and the resistors.
LOAD_VDS = {"tt": 0.11, "ss": 0.08, "ff": 0.14}
LOAD_VDS_MARGIN = 0.04

# Loaded open-loop gain. A1's second stage gives 31.4 dB on its load at ff, 125 C (its output over its input at
# 0.1 Hz, whole circuit on the schematic), and the cascoded load may add a tenth to the input device's output
# conductance. A2's second stage drives the difference network's inverting input and gives only 23.3 dB there.
# No input length makes up those 8 dB, so A1 sets the criterion and A2's shortfall is reported.
OPEN_LOOP_GAIN_DB = 80.0
SECOND_STAGE_GAIN_DB = 31.4
SECOND_STAGE_GAIN_A2_DB = 23.3
LOAD_OUTPUT_SHARE = 0.10

# source resistors: width from their share of the load offset, length rounded down to the step. Only the
# widths that the kit's layout generator draws, each with a model of its own, are offered.
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RESISTOR_LENGTH_STEP = 1.0
RESISTOR_MIN_LENGTH = 5.0
RESISTOR_OFFSET = 0.075e-3

# first-stage mirror pole against the unity-gain bandwidth; the cascode drain, the wire and the trim pair add
# about 0.1 pF to the diode node besides the loads and the input device's drain
GBW = 2.2e6
MIRROR_POLE_RATIO = 3.0
DIODE_NODE_WIRING = 0.1e-12
