include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = quad_control
