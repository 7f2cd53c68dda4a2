"""Texora core unit counts and sizes"""

# matched rppd units, in um
RESISTOR_WIDTH = 1.0
LONG_UNIT = 40.0            # RK, 10.3 kohm
SHORT_UNIT = 2.0            # Ru, 0.58 kohm, also the trim LSB

# units of each resistor: (long, short)
R1_UNITS = (37, 1)          # R1 against R0 sets the CTAT share for zero slope
R3_UNITS = (21, 5)          # puts the least trimmed slope at 600 mV
R0_UNITS = (4, 3)           # fixed part of R0, 600 mV at code 16
TRIM_BITS = 5

# npn13G2 unit devices
Q1_UNITS = 4                # 5% area sigma at 10% a unit keeps the untrimmed spread within the trim range
Q8_UNITS = 32

# trim switches, PMOS, both of a bit alike
SWITCH = {"w": 320.0, "l": 0.13, "ng": 64, "as": 61.55, "ad": 61.55, "ps": 349.6, "pd": 349.6}   # junctions as the drawn fingers give them

# OTA input pair, NMOS, each device
PAIR = {"w": 20.0, "l": 34.0, "ng": 1, "as": 6.8, "ad": 6.8, "ps": 41.0, "pd": 41.0}

