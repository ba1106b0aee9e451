"""Field positions of the RX16 co-simulation vectors."""

# Input vector din[95:0], most significant field first
DIN_FIELDS = [
    ("ki_preset", 95, 92),
    ("kp_preset", 91, 88),
    ("boost_preset", 87, 84),
    ("trim7_preset", 83, 79),
    ("trim6_preset", 78, 74),
    ("trim5_preset", 73, 69),
    ("trim4_preset", 68, 64),
    ("trim3_preset", 63, 59),
    ("trim2_preset", 58, 54),
    ("trim1_preset", 53, 49),
    ("trim0_preset", 48, 44),
    ("fraction_preset", 43, 32),
    ("fine_preset", 31, 24),
    ("band_preset", 23, 19),
    ("resume", 18, 18),
    ("rst_n", 17, 17),
    ("clk2g", 16, 16),
    ("q", 15, 0),
]

# Output vector dout[77:0], most significant field first
DOUT_FIELDS = [
    ("band", 77, 73),
    ("fine", 72, 65),
    ("trim7", 64, 60),
    ("trim6", 59, 55),
    ("trim5", 54, 50),
    ("trim4", 49, 45),
    ("trim3", 44, 40),
    ("trim2", 39, 35),
    ("trim1", 34, 30),
    ("trim0", 29, 25),
    ("lvl", 24, 17),
    ("cal", 16, 16),
    ("early_count", 15, 8),
    ("late_count", 7, 0),
]

# Verilog ports that carry each vector, most significant first
DIN_PORTS = [("din_high", 95, 64), ("din_middle", 63, 32), ("din_low", 31, 0)]
DOUT_PORTS = [("dout_high", 77, 52), ("dout_middle", 51, 26), ("dout_low", 25, 0)]


def bit_nodes(fields, prefix=""):
    """Return one node name a bit, most significant first, as d_cosim lists them."""
    nodes = []
    for name, msb, lsb in fields:
        if msb == lsb:
            nodes.append(prefix + name)
        else:
            nodes.extend(f"{prefix}{name}{bit}" for bit in range(msb - lsb, -1, -1))
    return nodes
