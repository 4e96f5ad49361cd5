import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import model as mb  # noqa: E402
from bench.loop import BenchError  # noqa: E402


class Decks:
    """Bench.ngspice's stand-in: each run returns its name and deck; a run named in held waits for the gate."""

    def __init__(self, held=(), failing=()):
        self.held, self.failing = set(held), set(failing)
        self.gate = threading.Event()
        self.lock = threading.Condition()
        self.running = self.peak = 0
        self.order = []

    def ngspice(self, name, deck, tstop):
        with self.lock:
            self.running += 1
            self.peak = max(self.peak, self.running)
            self.order.append(name)
            self.lock.notify_all()
        try:
            if name in self.held and not self.gate.wait(30):
                raise RuntimeError("gate never opened")
            if name in self.failing:
                raise BenchError(f"ngspice {name} failed")
            return (name, deck, tstop), {}
        finally:
            with self.lock:
                self.running -= 1

    def started(self, count):
        with self.lock:
            return self.lock.wait_for(lambda: len(self.order) >= count, 30)


def test_each_deck_is_read_as_started_in_any_order():
    decks = Decks()
    ahead = mb.Ahead(decks, width=2)
    for name in ("a", "b", "c"):
        ahead.submit(name, f"deck {name}\n", 1e-9)
    try:
        assert ahead.ngspice("c", "deck c\n", 1e-9)[0] == ("c", "deck c\n", 1e-9)
        assert ahead.ngspice("a", "deck a\n", 1e-9)[0] == ("a", "deck a\n", 1e-9)
        assert ahead.ngspice("b", "deck b\n", 1e-9)[0] == ("b", "deck b\n", 1e-9)
        # a deck never started ahead runs when it is read
        assert ahead.ngspice("d", "deck d\n", None)[0] == ("d", "deck d\n", None)
    finally:
        ahead.close()
    assert sorted(decks.order) == ["a", "b", "c", "d"]


def test_a_changed_deck_or_stop_fails():
    decks = Decks()
    ahead = mb.Ahead(decks)
    ahead.submit("a", "deck a\n", 1e-9)
    ahead.submit("b", "deck b\n", 1e-9)
    try:
        with pytest.raises(BenchError, match="not the one read"):
            ahead.ngspice("a", "deck a, changed\n", 1e-9)
        with pytest.raises(BenchError, match="not the one read"):
            ahead.ngspice("b", "deck b\n", 2e-9)
        ahead.submit("c", "x", None)
        with pytest.raises(BenchError, match="twice"):
            ahead.submit("c", "x", None)
    finally:
        ahead.close()


def test_a_failed_run_fails_where_it_is_read():
    decks = Decks(failing={"b"})
    ahead = mb.Ahead(decks)
    for name in ("a", "b", "c"):
        ahead.submit(name, name, None)
    try:
        assert ahead.ngspice("a", "a", None)[0][0] == "a"
        with pytest.raises(BenchError, match="ngspice b failed"):
            ahead.ngspice("b", "b", None)
        assert ahead.ngspice("c", "c", None)[0][0] == "c"
    finally:
        ahead.close()


def test_no_more_than_width_run_at_once():
    decks = Decks(held={"a", "b", "c", "d", "e"})
    ahead = mb.Ahead(decks, width=3)
    for name in "abcde":
        ahead.submit(name, name, None)
    try:
        assert decks.started(3)
        assert decks.order == ["a", "b", "c"] and decks.running == 3
        decks.gate.set()
        for name in "abcde":
            assert ahead.ngspice(name, name, None)[0][0] == name
    finally:
        decks.gate.set()
        ahead.close()
    assert decks.peak == 3
    assert decks.order[3:] == ["d", "e"]
