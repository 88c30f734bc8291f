import os

from edgeaccess import yardstick

sampler = yardstick.Sampler(os.environ[yardstick.LOG]) if os.environ.get(yardstick.LOG) else None


def pytest_sessionstart(session):
    if sampler is not None:
        sampler.sample()


def pytest_runtest_teardown(item, nextitem):
    if sampler is not None:
        sampler.between_tests()


def pytest_sessionfinish(session, exitstatus):
    if sampler is not None:
        sampler.finish()
