# Limits without a corner
kind = "cells"
