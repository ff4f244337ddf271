from purl_tiles import netlist

NAME = "blb_driver"
TOPOLOGY = netlist.BLB_DRIVER
SIZING = "sizing/blb_driver.toml"
