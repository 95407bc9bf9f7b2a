# char/char.mk
