import collections
import sys

EXTRACTED = "build/extracted/mdac_core.spice"
UNSIDED = ("xamplifier_bias_",)
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18}


def farads(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def mirror(net):
    if net in ("sump", "sumn", "outp", "outn"):
        return net[:-1] + {"p": "n", "n": "p"}[net[-1]]
    if net.startswith(UNSIDED):
        return net
    for own, other in (("_p", "_n"), ("_n", "_p")):
        if net.endswith(own):
            return net[:-2] + other
    return net


# COUPLINGS
coupling = collections.defaultdict(float)
for line in open(sys.argv[1] if len(sys.argv) > 1 else EXTRACTED):
    fields = line.split()
    if len(fields) >= 4 and fields[0].startswith("C"):
        first, second = fields[1], fields[2]
        for node, other in ((first, second), (second, first)):
            if node in ("sump", "sumn"):
                coupling[(node, other)] += farads(fields[3]) * 1e15

# MIRROR PAIRS
rows = {}
for (node, other), value in coupling.items():
    net = other if node == "sump" else mirror(other)
    rows.setdefault(net, [0.0, 0.0])[node == "sumn"] += value
print(f"{'sump to':34s} {'fF':>8s} {'sumn to':34s} {'fF':>8s} {'difference':>10s} {'%':>6s}")
for net, (plus, minus) in sorted(rows.items(), key=lambda row: -abs(row[1][0] - row[1][1])):
    share = 100 * (plus - minus) / max(plus, minus) if max(plus, minus) > 0 else 0.0
    print(f"{net:34s} {plus:8.3f} {mirror(net):34s} {minus:8.3f} {plus - minus:10.3f} {share:6.1f}")
