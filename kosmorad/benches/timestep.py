"""Time steps of the array benches"""

# print at half the locked word-line edge (design review R26)
PRINT_PS = 50

# largest internal step of each bench, each held by make step-check against a run at 10 ps (design review R35)
LARGEST_PS = {
    "write_time": 1000,
    "pattern": 1000,

    # hold the reduced bench at the print step, because 250 ps and longer moved its delays by more than 1 %
    "reduced": 50,
}


def tran(bench: str, print_ps: int | None = None, largest_ps: int | None = None) -> dict[str, int]:
    """Print and largest step of a bench as its template reads them, either changed for a study"""
    if bench not in LARGEST_PS:
        raise KeyError(f"no time step for bench {bench!r}, the array benches are {', '.join(LARGEST_PS)}")
    return {"print_ps": PRINT_PS if print_ps is None else print_ps,
            "largest_ps": LARGEST_PS[bench] if largest_ps is None else largest_ps}
