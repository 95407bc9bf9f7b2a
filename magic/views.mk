# magic/views.mk
