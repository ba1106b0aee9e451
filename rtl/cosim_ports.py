"""Field positions of the RX16 co-simulation vectors."""

# Input vector din[101:0], most significant field first
DIN_FIELDS = [
    ("eqos_preset", 101, 96),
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

# Output vector dout[83:0], most significant field first
DOUT_FIELDS = [
    ("eqos", 83, 78),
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
DIN_PORTS = [("din_high", 101, 72), ("din_upper", 71, 48), ("din_lower", 47, 24), ("din_low", 23, 0)]
DOUT_PORTS = [("dout_high", 83, 56), ("dout_middle", 55, 28), ("dout_low", 27, 0)]


def bit_nodes(fields, prefix=""):
    """Return one node name a bit, most significant first, as d_cosim lists them."""
    nodes = []
    for name, msb, lsb in fields:
        if msb == lsb:
            nodes.append(prefix + name)
        else:
            nodes.extend(f"{prefix}{name}{bit}" for bit in range(msb - lsb, -1, -1))
    return nodes
