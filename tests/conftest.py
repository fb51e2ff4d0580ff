"""Test session settings"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))


def pytest_terminal_summary(terminalreporter):
    """Close with the plain line that counts passed and failed cases; an expected miss counts as neither."""
    passed = len(terminalreporter.stats.get("passed", []))
    failed = len(terminalreporter.stats.get("failed", [])) + len(terminalreporter.stats.get("error", []))
    misses = len(terminalreporter.stats.get("xfailed", []))
    if misses:
        terminalreporter.write_line(f"listed misses: {misses}")
    terminalreporter.write_line(f"tests: {passed} passed, {failed} failed")
