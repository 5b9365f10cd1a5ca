from run_data import CORNERS, arguments, figure, read_wrdata, save

SCRIPT = "vref_code"

# The code sweep at 27 C of bench tc is used, not that of trim_dc. A sign-off run holds trim_dc only as
# mismatch samples at tt, whereas tc sweeps every code at every corner in normal mode.
args = arguments(SCRIPT)
curves = {}
for corner in CORNERS:
    _, vref, code = read_wrdata(SCRIPT, args.run, "tc", corner, "vref_27c.txt", 2)
    curves[corner] = (code, vref)

fig, axes = figure()
for corner, (code, vref) in curves.items():
    axes.plot(code, vref, marker="o", markersize=2, label=corner)
axes.set_xlabel("Trim code")
axes.set_ylabel("vref at 27 C (V)")
axes.set_xlim(0, 63)
save(fig, axes, args.out)
