from run_data import CORNERS, arguments, figure, read_wrdata, save

SCRIPT = "rejection"

args = arguments(SCRIPT)
curves = {}
for corner in CORNERS:
    frequency, gain_filt, gain_core, gain_vref = read_wrdata(SCRIPT, args.run, "psr", corner, "psr_freq.txt", 3)
    curves[corner] = (frequency, gain_filt, gain_core, gain_vref)

fig, axes = figure()
for index, (corner, (frequency, gain_filt, gain_core, gain_vref)) in enumerate(curves.items()):
    color = f"C{index}"
    axes.semilogx(frequency, [-gain for gain in gain_vref], color=color, label=f"vref, {corner}")
    axes.semilogx(frequency, [-gain for gain in gain_filt], color=color, linestyle="--", label=f"vfilt, {corner}")
    axes.semilogx(frequency, [-gain for gain in gain_core], color=color, linestyle=":", label=f"vcore, {corner}")
axes.set_xlabel("Frequency (Hz)")
axes.set_ylabel("Supply rejection (dB)")
save(fig, axes, args.out)
