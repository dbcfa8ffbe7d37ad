from macro import Macro, corner_conditions, run


def main(folder):
    macro = Macro(folder, "trim")
    try:
        result = macro.trim()
        # the step that the trim's probe measured, and the full scale each side at the trim condition
        (zero, before), (probe, probed) = result.measurements[:2]
        step = abs(probed - before) / abs(probe - zero)
        full_scale_pos = abs(macro.offset_mv(15) - result.offset_before)
        full_scale_neg = abs(macro.offset_mv(-15) - result.offset_before)
        macro.offset_mv(result.code)
        bias_ratio = macro.bias_ratio()
        worst = 0.0
        for supply, temp in corner_conditions():
            offset = macro.offset_mv(result.code, supply, temp)
            print(f"held code {result.code}: {offset:.3f} mV at {supply} V, {temp} C")
            worst = max(worst, abs(offset))
        supply, temp = corner_conditions()[0]
        wake = macro.offset_after_wake_mv(result.code, supply, temp, folder / "wake.txt")
        print(f"held code {result.code}: {wake:.3f} mV 20 ns after a wake at {supply} V, {temp} C")
    finally:
        macro.close()

    print(f"trim_code = {result.code}")
    print(f"offset_at_trim_mv = {result.offset:.4f}")
    print(f"offset_before_mv = {abs(result.offset_before):.4f}")
    print(f"offset_after_mv = {worst:.4f}")
    print(f"offset_wake_mv = {abs(wake):.4f}")
    print(f"bias_ratio = {bias_ratio:.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"full_scale_pos_mv = {full_scale_pos:.3f}")
    print(f"full_scale_neg_mv = {full_scale_neg:.3f}")
    print(f"measurements = {len(result.measurements)}")


run(main)
