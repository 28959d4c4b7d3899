from common import pameas, report, waves

# kicks end at 2.035 ns and 12.035 ns, see stability_kick.sp
KICKS = {"diff": (2.035e-9, "vdiff"), "common": (12.035e-9, "vcommon")}
NS = 1e-9

for range_name in ("high", "low"):
    data = waves(f"kick_{range_name}.txt", ["vdiff", "vcommon"])
    for mode, (kick, vector) in KICKS.items():
        decay = pameas.ring_decay(data["time"], data[vector],
                                  quiet=(kick - 1.5 * NS, kick - 0.1 * NS),
                                  early=(kick + 0.5 * NS, kick + 2 * NS),
                                  late=(kick + 6.5 * NS, kick + 8 * NS))
        report(f"decay_{mode}_{range_name}", decay.ratio)
        report(f"early_{mode}_{range_name}_mv", 1e3 * decay.early)
