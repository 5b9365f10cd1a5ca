from run_data import CORNERS, arguments, fail, figure, read_wrdata, save

SCRIPT = "vref_temperature"

args = arguments(SCRIPT)
curves = {}
for corner in CORNERS:
    temperature, vref, code = read_wrdata(SCRIPT, args.run, "tc", corner, "vref_temp.txt", 2)
    if len(set(code)) != 1:
        fail(SCRIPT, f"tc at {corner} swept temperature over more than one code")
    curves[corner] = (temperature, vref, round(code[0]))

fig, axes = figure()
for corner, (temperature, vref, code) in curves.items():
    axes.plot(temperature, vref, marker="o", markersize=3, label=f"{corner}, code {code}")
axes.set_xlabel("Temperature (C)")
axes.set_ylabel("vref (V)")
save(fig, axes, args.out)
