import pytest

SUMMARY = pytest.StashKey[list]()


@pytest.fixture
def summary(request):
    return request.config.stash.setdefault(SUMMARY, [])


def pytest_terminal_summary(terminalreporter, config):
    for title, text in config.stash.get(SUMMARY, []):
        terminalreporter.write_sep('-', title)
        terminalreporter.write_line(text.rstrip())
