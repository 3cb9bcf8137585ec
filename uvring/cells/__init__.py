# ----------------------------------------------------------------------------------------
# __init__.py  Cell modules by name
# ----------------------------------------------------------------------------------------
from __future__ import annotations

from importlib import import_module

NAMES = ["uv_c2_1", "uv_c2r_1", "uv_c2s_1", "uv_drreg_r_1", "uv_drreg_s_1",
         "uv_c3r_1", "uv_c3s_1"]


def get(name: str):
    if name not in NAMES:
        raise KeyError(name)
    return import_module(f"{__name__}.{name}")
