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

# trim bank cell on each tap. apn_0 and apn_m45 take the fine bank on Cb1,
# because apn_m45 moves about four times as far per fF as the networks on Cb2
# and the full-size bank detunes its match at codes 0 and 7.
BANK_CELLS = {
    "apn_p90": "trim_bank",
    "apn_p45": "trim_bank",
    "apn_0": "trim_bank_fine",
    "apn_m45": "trim_bank_fine",
}

# Capacitance of each drawn bank at reset code 4 and 31 GHz, from
# benches/trim_bank.sp and benches/trim_bank_fine.sp on the extracted cells at
# tt. Measure it again after any change to a bank's layout, because wiring adds
# about 20 fF to the schematic's figure.
BANK_CELL_CODE4_FF = {"trim_bank": 179.3, "trim_bank_fine": 96.5}

# bank that each tap capacitor absorbs, fF
BANK_CODE4_FF = {name: BANK_CELL_CODE4_FF[cell] for name, cell in BANK_CELLS.items()}
TAP_WIRE_UM = 30.0

# apn_m45 absorbs its bank about one code (7 fF) below the code-4 value, which
# evens its match at codes 0 and 7. Trim takes out the offset this leaves at
# reset.
BANK_OFFSET_FF = {"apn_m45": 7.0}

# 180-degree stage of the 3-bit mode

# Its own aligned pair: the Type I reference and a Type II network 180 deg
# ahead of it. At the 2-bit's delta the pair's band reaches 2.29, which still
# covers the band at both cap corners with every coil 3 % off, and keeps the
# relative ripple lower than a wider band at 0.02 rad would.
STAGE_DELTA_RAD = 0.015
STAGE_DELTA_MAX = 0.02

# centre of 24.25 to 43.5 GHz, so the corners have equal room at both edges
STAGE_CENTRE = 32.5e9

# (name, offset in degrees, type, node that takes the trim bank), path 0 first
STAGE_NETWORKS = (
    ("apn180_p135", 135.0, "II", "cb2"),
    ("apn180_ref", -45.0, "I", "cb1"),
)

# The reference takes the fine bank on Cb1 for the same reason as apn_m45:
# the full-size bank at code 0 takes its S11 to about -8 dB.
STAGE_BANK_CELLS = {
    "apn180_p135": "trim_bank",
    "apn180_ref": "trim_bank_fine",
}
STAGE_BANK_CODE4_FF = {name: BANK_CELL_CODE4_FF[cell] for name, cell in STAGE_BANK_CELLS.items()}

# Neither tap takes an offset, because no shift of up to 7 fF either way
# bettered the stage's worst return loss by more than about 0.1 dB.
STAGE_BANK_OFFSET_FF = {}

# frequency shift that the aligned band must cover beyond both band edges:
# a cap corner moves a network by about 5 % and the coil tolerance by 1.5 %
STAGE_BAND_MARGIN = 1.07
