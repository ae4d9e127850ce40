from .kit import (
    KitError,
    copy_spiceinit,
    layer,
    layers,
    lef_antennas,
    lef_sizes,
    lef_tokens,
    ngspice_env,
    path,
    root,
    sheet_resistance,
    wire_capacitance,
)
