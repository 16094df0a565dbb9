# Noise, offset and headroom budgets of the opamp_in first stage

# design point
DESIGN_CURRENT = 20e-6
TEMPERATURE = 125.0
BAND = (0.1, 1e3)
OPERATING_VDS = 0.5

# input pair of A1 and A2, pfet_01v8_lvt
INPUT_DEVICE = "pfet_01v8_lvt"
INPUT_NOISE = 3.5e-6
INPUT_OFFSET = 0.29e-3

# first-stage mirror loads of A1 and A2, nfet_01v8_lvt
LOAD_DEVICE = "nfet_01v8_lvt"
LOAD_NOISE = 1.5e-6
LOAD_OFFSET = 0.15e-3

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

# headroom window at the crossings
LOAD_VGS_CAP = 0.60
SUPPLY_LOW = 1.7
VCM_HIGH = 0.65
VCM_LOW = 0.40
SATURATION_MARGIN = 0.15

# first-stage mirror pole against the unity-gain bandwidth
GBW = 1e6
MIRROR_POLE_RATIO = 3.0
