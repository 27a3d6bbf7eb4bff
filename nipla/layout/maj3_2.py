from nipla.layout.maj3_1 import voter

# The second output finger and its supply column take one site more than maj3_1.
SITES = 10


def draw():
    return voter("maj3_2", SITES, fingers=2)
