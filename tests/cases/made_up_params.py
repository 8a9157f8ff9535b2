"""Made-up block parameters for testing the link model. No simulation produced them."""
import math
import sys

STEP_DT_PS = 1
STEP_POINTS = 6501

# Made-up shapes: a delayed first-order step for the victim and a short bipolar
# far-end coupling pulse for a neighbour.
VICTIM_DELAY_PS = 250
VICTIM_TAU_PS = 190
VICTIM_SWING_MV = 160
NEIGHBOUR_PEAK_MV = 12
LOW_LEVEL_MV = -80
NOISE_RMS_MV = 1.0
TRIM_LSB_MV = 4.0
TRIM_ZERO_MV = 0.5
DESKEW_START_PS = 1200
DESKEW_STEP_PS = 11.5
CLK_HIGH_PS = 497
CLKB_AFTER_CLK_FALL_PS = 2
DECISION_TIME = [(0.5, 420), (1, 380), (5, 200), (20, 120), (50, 90)]


def victim_step(t):
    if t <= VICTIM_DELAY_PS:
        return 0.0
    return VICTIM_SWING_MV * (1 - math.exp(-(t - VICTIM_DELAY_PS) / VICTIM_TAU_PS))


def neighbour_step(t):
    if t <= VICTIM_DELAY_PS:
        return 0.0
    x = (t - VICTIM_DELAY_PS) / VICTIM_TAU_PS
    return NEIGHBOUR_PEAK_MV * math.e * x * math.exp(-x)


def signed(code):
    return -(code & 31) if code & 32 else code & 31


def text(**overrides):
    items = {
        "format": "reef-params 1",
        "corner": "tt",
        "source": "schematic",
        "step_dt_ps": str(STEP_DT_PS),
        "victim_step": f"{STEP_POINTS} " + " ".join(
            f"{victim_step(index * STEP_DT_PS):.4f}" for index in range(STEP_POINTS)),
        "neighbour_step": f"{STEP_POINTS} " + " ".join(
            f"{neighbour_step(index * STEP_DT_PS):.4f}" for index in range(STEP_POINTS)),
        "idle_output_mv": "-1.0",
        "low_level_mv": str(LOW_LEVEL_MV),
        "noise_rms_mv": str(NOISE_RMS_MV),
        "slicer_threshold_mv": "64 " + " ".join(
            f"{TRIM_ZERO_MV + TRIM_LSB_MV * signed(code):.3f}" for code in range(64)),
        "decision_time": f"{len(DECISION_TIME)} " + " ".join(
            f"{value} {time}" for value, time in DECISION_TIME),
        "deskew_delay_ps": "128 " + " ".join(
            f"{DESKEW_START_PS + DESKEW_STEP_PS * code:.2f}" for code in range(128)),
        "clk_high_ps": "128 " + " ".join(f"{CLK_HIGH_PS}" for _ in range(128)),
        "clkb_rise_after_clk_fall_ps": str(CLKB_AFTER_CLK_FALL_PS),
    }
    for key, value in overrides.items():
        if value is None:
            items.pop(key)
        else:
            items[key] = value
    lines = ["# made-up test input, not from any simulation"]
    lines += [f"{key} {value}" for key, value in items.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1], "w") as output:
        output.write(text())
