import argparse

from boma.loop import budget, caps, load, load_ports
from boma.loop.plan import BAND_LOW, QUANTIZER_CAP, _scaled, _windows
from boma.loop.sim import Loop

SHARES = (0.1, 0.15, 0.2, 0.25, 0.3, 0.4)


def main():
    parser = argparse.ArgumentParser(description="integrator loads and GBW x load against stage 2's noise share")
    parser.add_argument("plan")
    parser.add_argument("--ports", default="plans/opamp_shared_ports.json")
    arguments = parser.parse_args()
    data, timing, coefficients = load(arguments.plan)
    ports = load_ports(arguments.ports)
    scaled = _scaled(coefficients, timing.order, *data["polarity_scale"]["chosen"]["scale"])
    fs = data["clock"]["fs_hz"]
    windows = _windows(timing, 1 / fs)
    later = {stage: caps.LATER_SHARE for stage in range(3, timing.order + 1)}

    print("share  Ci1_pF  Ci2_pF  betaCL_i2_fF  first_GBWxCL  shared_GBWxCL  sum (MHz pF)")
    for share in SHARES:
        stages, _ = caps.size(Loop(timing, scaled), data["osr"], fs, data["bw_hz"], BAND_LOW, data["scaling"]["vref_v"],
                              data["noise"]["amplitude_dbfs"], data["noise"]["quantization_v2"], ports, windows,
                              budget.ALPHA, shares={2: share, **later})
        by = {s.stage: s for s in stages}
        beta = {k: budget.beta_of(s.farads("ci"), s.farads("cs"), s.farads("cdac"), s.farads("cres"), ports.cin)
                for k, s in by.items()}
        nxt = {k: by[k + 1].farads("cs") if k < timing.order else QUANTIZER_CAP for k in by}
        load_f = {k: budget.load_of(by[k].farads("ci"), beta[k], nxt[k], ports.cout) for k in by}
        gbw = {k: budget.gbw_hz(beta[k], windows[k]) for k in by}
        shared = timing.shared
        first = gbw[1] * load_f[1] * 1e6
        worst = max(gbw[k] for k in shared) * max(load_f[k] for k in shared) * 1e6
        print(f"{share:5.2f}  {by[1].farads('ci') * 1e12:6.1f}  {by[2].farads('ci') * 1e12:6.2f}  "
              f"{beta[2] * load_f[2] * 1e15:12.0f}  {first:12.2f}  {worst:13.2f}  {first + worst:8.2f}")


if __name__ == "__main__":
    main()
