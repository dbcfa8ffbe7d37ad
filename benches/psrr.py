from macro import Macro, corner_conditions, run

SWEEP = "ac dec 20 1e6 300e6"


def worst_gain(macro, code, supply, temp, vpd_tied=False):
    macro.offset_mv(code, supply, temp)
    alters = ["alter vsup acmag=1"]
    if vpd_tied:
        alters += [f"alter vpd dc={supply}", "alter vpd acmag=1"]
    macro.session.run(*alters, SWEEP, "let gain = vecmax(abs(v(outp)-v(outn)))")
    (gain,) = macro.session.values("gain")
    return gain


def main(folder):
    supply, temp = corner_conditions()[0]
    macro = Macro(folder, "psrr")
    try:
        code = macro.trim().code
        gains = {}
        for each in sorted({code, 15, -15}):
            gains[each] = worst_gain(macro, each, supply, temp)
            print(f"code {each}: {gains[each]:.5f} V/V")
        tied = worst_gain(macro, code, supply, temp, vpd_tied=True)
    finally:
        macro.close()

    print(f"trim_code = {code}")
    print(f"gain_trimmed_vv = {gains[code]:.6f}")
    print(f"gain_max_vv = {max(gains.values()):.6f}")
    print(f"gain_vpd_vv = {tied:.6f}")


run(main)
