# Release-2 results of the CI sample

These are copies, unchanged, of the results that `make transient` wrote at commit e6d2587 for
sg13g2_dfrbp_1 at tt: release 2 (a)(b) under release2ab/, and release 2 (c) with its handover under
release2c/. Each file carries that commit in its `commit` field. The tests of tests/test_release2_table.py
read them as a build folder with no unseen-offset result and garble one figure at a time.
