"""Read access time"""

SENSE_SPLIT = 0.15


def development_time(params):
    # t = C_column split / I_read
    return params["c_column"] * params["sense_split"] / params["read_current"]


def access_time(params):
    # wait for the later of the developed split and the sense edge, then latch and drive out
    developed = params["t_on"] + development_time(params)
    latch_and_output = params["t_output"] - params["t_sense"]
    return max(developed, params["t_sense"]) + latch_and_output
