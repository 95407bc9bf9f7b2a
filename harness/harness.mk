# harness/harness.mk
