"""CISTAP design constants"""

# band
F_LOW = 24.25e9
F_HIGH = 43.5e9
F_TRIM = (28e9, 39e9)
Z0 = 50.0

# synthesis targets
ORDER = 4
DELTA_RAD = 0.015
K_MAX = 0.6
BAND_RATIO_MIN = 2.4
F_CENTRE_RANGE = (30e9, 32.5e9)

# networks: (name, offset in degrees, type, node that takes the trim bank)
NETWORKS = (
    ("apn_p90", 90.0, "II", "cb2"),
    ("apn_p45", 45.0, "II", "cb2"),
    ("apn_0", 0.0, "II", "cb1"),
    ("apn_m45", -45.0, "I", "cb1"),
)

# trim bank seen at its tap at reset code 4, absorbed by the tap capacitor
BANK_CODE4_FF = 160.9
TAP_WIRE_UM = 30.0

# apn_m45 moves about four times as far per fF of its tap as the networks on
# Cb2, so its Cb1 absorbs the bank 20 fF (about one code) below the code-4
# value. Its codes then sit where its phase and match change more slowly, and
# trim takes out the offset this leaves at reset.
BANK_OFFSET_FF = {"apn_m45": 20.0}
