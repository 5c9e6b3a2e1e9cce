from .ngspice import SimError, corner_lines, parse, run
