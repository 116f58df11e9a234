# ----------------------------------------------------------------------
# test_lclayout.py   lclayout on the cells it was tried on
# ----------------------------------------------------------------------

import pytest

from eladia import build, cells, netlist

# The last line lclayout 0.0.18 prints when no placement candidate routes
NO_ROUTE = "Exception: Failed to create layout"

# The last line it prints on the folded transistors of the sized el_ecrl_buf_1
NOT_CONNECTED = "AssertionError: Routing graph is not connected."


class RoutingFailed(Exception):
    pass


def log_lines(work):
    log = work / "lclayout.log"
    assert log.is_file(), "lclayout left no log"
    return log.read_text(errors="replace").strip().splitlines()


def least(name):
    cell = cells.cell(name)
    return cells.resized(cell, {device.name: cells.WIDTH for device in cell.devices})


def lay_out(cell, work, ending=NO_ROUTE):
    placer = work / f"{cell.name}.placer.sp"
    placer.write_text(netlist.placer_netlist(cell))
    try:
        return build.place_and_route(cell, placer, work)
    except build.BuildError as error:
        # Any failure but the expected one is a fault of the flow
        assert log_lines(work)[-1:] == [ending], error
        raise RoutingFailed(str(error)) from error


def listed_miss(key, what):
    return pytest.mark.xfail(strict=True, raises=RoutingFailed,
                             reason=f"listed miss: lclayout 0.0.18 routes no placement of {what} "
                                    f"(signoff/pending {key})")


@pytest.mark.parametrize("name", [
    pytest.param("el_ecrl_buf_1", marks=listed_miss("plan:lclayout:ecrl", "the cross-coupled pair")),
    pytest.param("el_ecrl_xor2_1", marks=listed_miss(
        "plan:lclayout:xor2", "the exclusive-or trees and the cross-coupled pair")),
    pytest.param("el_cmos2ad_1", marks=listed_miss("plan:lclayout:interface", "the interface cells")),
    pytest.param("el_ad2cmos_1", marks=listed_miss("plan:lclayout:interface", "the interface cells")),
])
def test_lclayout_lays_out_the_cell(name, tmp_path):
    gds = lay_out(least(name), tmp_path)
    assert gds.stat().st_size > 0


@pytest.mark.xfail(strict=True, raises=RoutingFailed,
                   reason="listed miss: lclayout 0.0.18 stops on the sized el_ecrl_buf_1 with an "
                          "unconnected routing graph (signoff/pending plan:lclayout:ecrl)")
def test_lclayout_lays_out_the_sized_buffer(tmp_path):
    gds = lay_out(cells.cell("el_ecrl_buf_1"), tmp_path, NOT_CONNECTED)
    assert gds.stat().st_size > 0


def test_lclayout_failure_is_an_error(tmp_path):
    cell = cells.cell("el_ecrl_buf_1")
    placer = tmp_path / "broken.sp"
    placer.write_text("* no subcircuit here\n")
    with pytest.raises(build.BuildError):
        build.place_and_route(cell, placer, tmp_path)
    assert NO_ROUTE not in log_lines(tmp_path)


def test_missing_technology_file_is_no_routing_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "TECH", tmp_path / "absent_lclayout.py")
    cell = cells.cell("el_ecrl_buf_1")
    placer = tmp_path / "el_ecrl_buf_1.placer.sp"
    placer.write_text(netlist.placer_netlist(cell))
    with pytest.raises(build.BuildError):
        build.place_and_route(cell, placer, tmp_path)
    assert NO_ROUTE not in log_lines(tmp_path)
