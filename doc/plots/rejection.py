from run_data import CORNERS, arguments, figure, read_wrdata, save

SCRIPT = "rejection"

args = arguments(SCRIPT)
curves = {}
for corner in CORNERS:
    frequency, gain_filt, gain_core = read_wrdata(SCRIPT, args.run, "psr", corner, "psr_freq.txt", 2)
    curves[corner] = (frequency, gain_filt, gain_core)

fig, axes = figure()
for index, (corner, (frequency, gain_filt, gain_core)) in enumerate(curves.items()):
    color = f"C{index}"
    axes.semilogx(frequency, [-gain for gain in gain_filt], color=color, label=f"vfilt, {corner}")
    axes.semilogx(frequency, [-gain for gain in gain_core], color=color, linestyle="--", label=f"vcore, {corner}")
axes.set_xlabel("Frequency (Hz)")
axes.set_ylabel("Supply rejection (dB)")
save(fig, axes, args.out)
