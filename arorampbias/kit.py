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

# Kit resistors that a cell may draw, by model: sheet resistance and width
# loss of the body, the widths the kit draws, and the model card's
# mismatch coefficient (sigma of dR/R times sqrt(W L), in % um). At
# 0.35 um the kit's body reads about 8 % over the sheet, so the narrowest
# width is left out.
RESISTORS = {
    "res_xhigh_po": {"sheet_ohm": 2000.0, "width_loss_um": 0.056, "widths_um": (0.69, 1.41, 2.85, 5.73),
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
    card = RESISTORS[model]
    return round(ohms * (width - card["width_loss_um"]) / card["sheet_ohm"], 2)


def resistor_sigma_pct(model, width, length):
    """Model card's sigma of dR/R of one resistor, in %."""
    return RESISTORS[model]["mismatch_pct_um"] / (width * length) ** 0.5


def corner_name(process, temp):
    """Corner name as signoff prints it, tt_m40 for tt at -40 C."""
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}"


CORNERS = {corner_name(process, temp): (process, temp) for process in PROCESSES for temp in TEMPERATURES}


def kelvin(temp_c):
    return temp_c + ZERO_CELSIUS
