"""Pulse and linearity measurements"""
