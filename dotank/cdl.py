"""Hdl21 SPICE text -> CDL for the kit's KLayout LVS (placeholder; owned by the layout/LVS work)."""


def spice_to_cdl(text):
    return text
