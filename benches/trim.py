from macro import Macro, corner_conditions, run


def main(folder):
    macro = Macro(folder, "trim")
    try:
        result = macro.trim()
        worst = 0.0
        for supply, temp in corner_conditions():
            offset = macro.offset_mv(result.code, supply, temp)
            print(f"held code {result.code}: {offset:.3f} mV at {supply} V, {temp} C")
            worst = max(worst, abs(offset))
    finally:
        macro.close()

    print(f"trim_code = {result.code}")
    print(f"offset_at_trim_mv = {result.offset:.4f}")
    print(f"offset_before_mv = {abs(result.offset_before):.4f}")
    print(f"offset_after_mv = {worst:.4f}")
    print(f"measurements = {len(result.measurements)}")


run(main)
