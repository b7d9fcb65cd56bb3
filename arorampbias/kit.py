# ---------------------------------------------------------------------------
# kit.py : process kit facts and physical constants
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

KIT           = "sky130"
KITS          = (KIT,)
NODE          = "sky130A"
MODEL_PREFIX  = "sky130_fd_pr__"
MODELS        = f"{NODE}/libs.tech/combined"
MAGICRC       = f"{NODE}/libs.tech/magic/{NODE}.magicrc"
DEFAULT_POINT = "designs/rampbias.toml"
TABLE_FORMAT  = 1

# Corners of the specification: each process at each temperature
PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)

# Devices a spec point may name
DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "nfet_03v3_nvt", "pfet_01v8_lvt")

# Model ranges in um: the bins' shortest and longest L and narrowest W.
# Past the longest bin ngspice finds no model for the device. The last
# nfet_03v3_nvt bin ends at 9.0799999e-7 m, so 0.908 um itself is refused
# and 0.905 um is the longest length on the 5 nm grid.
DEVICE_LIMITS = {
    "nfet_01v8_lvt": {"l_min": 0.15, "l_max": 20.2,  "w_min": 0.42},
    "nfet_01v8":     {"l_min": 0.15, "l_max": 20.2,  "w_min": 0.42},
    "nfet_03v3_nvt": {"l_min": 0.5,  "l_max": 0.905, "w_min": 0.42},
    "pfet_01v8_lvt": {"l_min": 0.35, "l_max": 20.2,  "w_min": 0.42},
}

# Kit resistors that a cell may draw, by model: for each width the kit
# draws, the body's resistance per um of length and the heads' resistance
# at 27 C, and the model card's mismatch coefficient of the body (sigma of
# dR/R times sqrt(W L), in % um). The res_high_po figures are the kit's
# simulated resistance at 0.35 um (poly resistor comparison of the
# sink-topology study); res_xhigh_po's follow its card's sheet of 2000 ohm
# and width loss of 0.056 um, which its simulation matches from 0.69 um up.
RESISTORS = {
    "res_high_po":  {"widths_um": {0.35: (994.932, 964.3)}, "mismatch_pct_um": 2.06},
    "res_xhigh_po": {"widths_um": {width: (2000.0 / (width - 0.056), 0.0) for width in (0.69, 1.41, 2.85, 5.73)},
                     "mismatch_pct_um": 4.64},
}

# Topologies of the ramp sink
TOPOLOGIES       = ("plain", "degenerated", "boosted")
DEFAULT_TOPOLOGY = "degenerated"

# ---------------------------------------------------------------------------
# Physical constants
# ---------------------------------------------------------------------------

BOLTZMANN    = 1.380649e-23
CHARGE       = 1.602176634e-19
ZERO_CELSIUS = 273.15


# ---------------------------------------------------------------------------
# Names
# ---------------------------------------------------------------------------

def model(device):
    """The kit's subcircuit name of a device."""
    return MODEL_PREFIX + device


def resistor_length(model, ohms, width):
    """Body length in um of a kit resistor of ohms at width um, on a 0.01 um step."""
    per_um, heads = RESISTORS[model]["widths_um"][width]
    return round((ohms - heads) / per_um, 2)


def resistor_sigma_pct(model, width, length):
    """Model card's sigma of dR/R of one resistor, in %."""
    return RESISTORS[model]["mismatch_pct_um"] / (width * length) ** 0.5


def corner_name(process, temp):
    """Corner name as signoff prints it, tt_m40 for tt at -40 C."""
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"


CORNERS = {corner_name(process, temp): (process, temp) for process in PROCESSES for temp in TEMPERATURES}


def kelvin(temp_c):
    return temp_c + ZERO_CELSIUS
