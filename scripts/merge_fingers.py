"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""
import re
import sys

PARAM = re.compile(r"(\w+)=(\S+)")
SUMMED = ("w", "ad", "as", "pd", "ps")


def merge(lines):
    devices = {}
    order = []
    others = []
    for line in lines:
        fields = line.split()
        if not fields or not line.startswith("X"):
            others.append(line.rstrip("\n"))
            continue

        # group fingers by model, gate, bulk, length and the unordered drain and source
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(PARAM.findall(line))
        key = (model, gate, bulk, params["l"], tuple(sorted((drain, source))))
        if key not in devices:
            devices[key] = {"drain": drain, "source": source, "fingers": 0, **{name: 0.0 for name in SUMMED}}
            order.append(key)
        device = devices[key]
        device["fingers"] += 1

        # keep drain areas with the merged device's drain
        if drain != device["drain"]:
            params["ad"], params["as"] = params.get("as", 0), params.get("ad", 0)
            params["pd"], params["ps"] = params.get("ps", 0), params.get("pd", 0)
        for name in SUMMED:
            device[name] += float(params.get(name, 0))

    # write the merged devices where the fingers stood
    merged = []
    for index, key in enumerate(order):
        model, gate, bulk, length, _ = key
        device = devices[key]
        sums = " ".join(f"{name}={device[name]:.6g}" for name in ("ad", "pd", "as", "ps"))
        merged.append(f"X{index} {device['drain']} {gate} {device['source']} {bulk} {model} {sums} "
                      f"w={device['w']:.6g} l={length} nf={device['fingers']}")
    body = [line for line in others if not line.startswith(".ends")]
    ends = [line for line in others if line.startswith(".ends")]
    return body + merged + ends


def main(path):
    with open(path) as netlist:
        lines = netlist.readlines()
    print(f"* written by scripts/merge_fingers.py from {path}")
    print("\n".join(merge(lines)))


if __name__ == "__main__":
    main(sys.argv[1])
