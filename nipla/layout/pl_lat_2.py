from nipla.layout.pl_lat_1 import latch

# The second output finger and its supply column take one site more than pl_lat_1.
SITES = 12


def draw():
    return latch("pl_lat_2", SITES, fingers=2)
