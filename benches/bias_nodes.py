from common import report, waves

# impedance to vss of each bias node of segment 0, from 1 to 40 mhz
for node in ("vga", "vgb", "vcas"):
    data = waves(f"bias_{node}.txt", ["frequency", "z"])
    frequency, impedance = data["frequency"].real, data["z"].real
    report(f"{node}_1mhz_ohm", impedance[0])
    report(f"{node}_40mhz_ohm", impedance[-1])
    report(f"{node}_max_ohm", impedance.max())
    report(f"{node}_max_mhz", 1e-6 * frequency[impedance.argmax()])
