import re

FAILURE = re.compile(r"^(Error|ERROR)|[Ee]rror:|Timestep too small|singular matrix|failed", re.MULTILINE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset norefvalue\n"


def failures(text):
    return [line for line in text.splitlines() if FAILURE.search(line)]
