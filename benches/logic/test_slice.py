import cocotb

from caylo import cosim


@cocotb.test()
async def job(dut):
    await cosim.run_job(dut)
