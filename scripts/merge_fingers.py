"""Merge the parallel fingers of an extracted netlist into one device each, written with mult and m."""
import re
import sys

PARAM = re.compile(r"(\w+)=(\S+)")
SUMMED = ("ad", "as", "pd", "ps")


def merge(lines):
    devices = {}
    order = []
    others = []
    for line in lines:
        fields = line.split()
        if not fields or not line.startswith("X"):
            others.append(line.rstrip("\n"))
            continue

        # group fingers by model, gate, bulk, width, length and the unordered drain and source
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(PARAM.findall(line))
        key = (model, gate, bulk, params["w"], params["l"], tuple(sorted((drain, source))))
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

    # write each merged device at the finger's width with mult and m, as the kit's symbols do
    # The kit shifts a device's threshold at a corner by its own width, so one device of the summed width
    # would not match its fingers at ss or ff.
    merged = []
    for index, key in enumerate(order):
        model, gate, bulk, width, length, _ = key
        device = devices[key]
        count = device["fingers"]
        areas = " ".join(f"{name}={device[name] / count:.6g}" for name in ("ad", "pd", "as", "ps"))
        merged.append(f"X{index} {device['drain']} {gate} {device['source']} {bulk} {model} {areas} "
                      f"w={width} l={length} mult={count} m={count}")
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
